"""Types out spice/cal_sar_cosim8.sp, the eight-channel cal_sar in d_cosim with its pin loads and output buffers."""

import pathlib

CHANNELS = 8
BITS = 5
CONTROLS = ["FAST", "SW_OUT", "SW_FB", "SW_CAL", "SENSE_EN", "BUSY", "DONE"]
NMOS = "sg13_lv_nmos w=0.74u l=0.13u ng=1"
PMOS = "sg13_lv_pmos w=1.12u l=0.13u ng=1"


def cmp_pins():
    return [f"CMP{channel}" for channel in range(CHANNELS)]


def trim_pins():
    return [f"TRIM{channel}_{bit}" for channel in range(CHANNELS) for bit in reversed(range(BITS))]


def vector_inputs():
    """Input pins in the order of pins_in, MSB first."""
    return ["CLK", "RST_N", "CAL_START", "RANGE"] + [f"CMP{channel}" for channel in reversed(range(CHANNELS))]


def vector_outputs():
    """Output pins in the order of pins_out, MSB first: trim[39] is channel 7's bit 4."""
    trims = [f"TRIM{channel}_{bit}" for channel in reversed(range(CHANNELS)) for bit in reversed(range(BITS))]
    return trims + CONTROLS


def bracket(nodes, suffix):
    """A bracket list of nodes, broken into lines of eight."""
    names = [node.lower() + suffix for node in nodes]
    lines = [" ".join(names[start:start + 8]) for start in range(0, len(names), 8)]
    return "[" + "\n+ ".join(lines) + "]"


def buffer_rows(pin):
    net = pin.lower()
    second = ("same as sw_out, so SW_FB never leads SW_OUT" if pin == "SW_FB"
              else "x1 cell size, edges near 0.1 ns into 20 fF")
    return [
        f"XMN_{pin}_1 {net}_b {net}_a VSS VSS {NMOS}  ; x1 cell size, drives one gate",
        f"XMP_{pin}_1 {net}_b {net}_a VDDD VDDD {PMOS}  ; x1 cell size, drives one gate",
        f"XMN_{pin}_2 {pin} {net}_b VSS VSS {NMOS}  ; {second}",
        f"XMP_{pin}_2 {pin} {net}_b VDDD VDDD {PMOS}  ; {second}",
        "",
    ]


def netlist():
    inputs = vector_inputs()
    outputs = vector_outputs()
    ports = ["CLK", "RST_N", "CAL_START", "RANGE"] + cmp_pins() + trim_pins() + CONTROLS + ["VDDD", "VSS"]
    rows = [
        "* Typed out by spice/cal_sar_cosim8.py: edit the script, not this file.",
        ".subckt cal_sar_cosim8 " + " ".join(ports[:12]),
        "+ " + " ".join(ports[12:32]),
        "+ " + " ".join(ports[32:]),
        "+ vddd=1.2",
        "",
        "* INPUT PIN LOADS",
    ]
    rows += [f"CIN_{pin} {pin} VSS 5f" for pin in inputs]
    rows += [
        "",
        "* INPUT BRIDGES",
        "* in_low equals in_high so that a slow edge never passes through an",
        "* unknown state, which Icarus would count as an extra clock edge.",
        "ABRIDGE_IN [" + " ".join(f"%vd({pin} VSS)" for pin in inputs[:6]),
        "+ " + " ".join(f"%vd({pin} VSS)" for pin in inputs[6:]) + "]",
        "+ " + bracket(inputs, "_d") + " bridge_in",
        ".model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n",
        "",
        "* LOGIC",
        "* The compiled model is opened from the run folder by a bare name, because ngspice",
        "* lowercases every netlist line, quoted paths too. A deck copies build/cal_sar_cosim8.vvp",
        "* in from its control section. A file that cannot be opened only prints a message and",
        "* leaves every output low, so benches should check that DONE rises.",
        "ACORE " + bracket(inputs, "_d"),
        "+ " + bracket(outputs, "_d") + " core",
        '.model core d_cosim simulation="ivlng" sim_args=["cal_sar_cosim8.vvp"] delay=1n',
        "",
        "* OUTPUT BRIDGES",
        "ABRIDGE_OUT " + bracket(outputs, "_d"),
        "+ " + bracket(outputs, "_a") + " bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n",
        "",
        "* OUTPUT BUFFERS",
        "* Two x1-sized inverters per pin on VDDD, so the outputs follow the supply",
        "* at power-up and have the drive and edges of a standard cell.",
    ]
    for pin in trim_pins() + CONTROLS:
        rows += buffer_rows(pin)
    rows.append("* WIRE ESTIMATES")
    rows += [f"CW_{pin}_B {pin.lower()}_b VSS 5f" for pin in trim_pins() + CONTROLS]
    rows.append("")
    rows += [f"CW_{pin} {pin} VSS 20f" for pin in trim_pins() + CONTROLS]
    rows += ["", ".ends cal_sar_cosim8"]
    return "\n".join(rows) + "\n"


if __name__ == "__main__":
    pathlib.Path(__file__).with_name("cal_sar_cosim8.sp").write_text(netlist())
