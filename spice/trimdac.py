"""Types out spice/trimdac.sp, the binary-weighted trim DAC, one unit source per instance."""

import pathlib

BITS = 5
UNIT = "w=1u l=5u"


def bit_rows(bit):
    weight = 1 << bit
    rows = [f"* BIT {bit}"]
    for index in range(weight):
        rows.append(f"XU{bit}_{index} u{bit} VBD VDD VDD sg13_hv_pmos {UNIT}  ; unit, its own mismatch draw")
    rows += [
        f"XC{bit} c{bit} VCP u{bit} VDD sg13_hv_pmos w={6 * weight}u l=2u  ; cascode, wide so the units keep 0.3 V",
        f"XP{bit} ITRP DB{bit} c{bit} VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRP while D{bit} is high",
        f"XN{bit} ITRN D{bit} c{bit} VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRN while D{bit} is low",
        f"Cwu{bit} u{bit} VSS 5f",
        f"Cwc{bit} c{bit} VSS 5f",
        "",
    ]
    return rows


def netlist():
    ports = [f"D{b}" for b in reversed(range(BITS))] + [f"DB{b}" for b in reversed(range(BITS))]
    rows = [
        "* Typed out by spice/trimdac.py: edit the script, not this file.",
        ".subckt trimdac " + " ".join(ports) + " S SB VBD VCP ITRP ITRN VDD VSS",
        "",
    ]
    for bit in reversed(range(BITS)):
        rows += bit_rows(bit)
    rows += [
        "* HALF STEP",
        "* Two units in series give half a unit. It sits on ITRN while S is high (search) and on",
        "* ITRP in drive, which moves the drive level half a step beyond the level found.",
        f"XH1 h1 VBD VDD VDD sg13_hv_pmos {UNIT}  ; upper of two in series",
        f"XH2 uh VBD h1 VDD sg13_hv_pmos {UNIT}  ; lower of two in series",
        "XHC ch VCP uh VDD sg13_hv_pmos w=3u l=2u  ; cascode at the units' density",
        "XHP ITRP S ch VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRP in drive",
        "XHN ITRN SB ch VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRN in the search",
        "Cwh1 h1 VSS 5f",
        "Cwh2 uh VSS 5f",
        "Cwh3 ch VSS 5f",
        "",
        "* WIRE ESTIMATES ON THE OUTPUTS",
        "Cwo1 ITRP VSS 20f",
        "Cwo2 ITRN VSS 20f",
        ".ends trimdac",
    ]
    return "\n".join(rows) + "\n"


if __name__ == "__main__":
    pathlib.Path(__file__).with_name("trimdac.sp").write_text(netlist())
