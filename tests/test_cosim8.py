from flushrail import measure

from cosim_project import run_cosim


CHANNELS = 8
BITS = 5

# Each channel's comparator reads high while that channel's code is below its target level, so
# the search ends on the highest code below the target. The first target lies below the trim
# range and the last above it.
TARGETS = [-3.5, 3.5, 8.5, 13.5, 16.5, 22.5, 27.5, 40.5]
EXPECTED = [0, 3, 8, 13, 16, 22, 27, 31]

# The search takes about 104 clocks, and every clock costs time points on the wrapper's 188 output
# transistors. The clock is a sine, which sets no breakpoints, at 20 MHz, which the logic does not
# mind, and the tolerances are loose, since only the codes are read.
CLOCK_END = 6.0e-6


def trim_nodes(channel):
    return [f"trim{channel}_{bit}" for bit in reversed(range(BITS))]


# A smooth step, within 4% of a rail half a code from the target, and 10 ns of read-out delay;
# a hard step stops ngspice with a time step too small.
def comparator(channel):
    weights = " + ".join(f"{1 << bit}*v({node})" for bit, node in zip(reversed(range(BITS)), trim_nodes(channel)))
    level = f"{TARGETS[channel]} - ({weights}) / {{vddd}}"
    return (f"Bcmp{channel} sense{channel} 0 v = {{vddd}} / 2 * (1 + tanh(4 * ({level})))\n"
            f"Rcmp{channel} sense{channel} cmp{channel} 100k\n"
            f"Ccmp{channel} cmp{channel} 0 100f")


def deck():
    trims = " ".join(" ".join(trim_nodes(channel)) for channel in range(CHANNELS))
    cmps = " ".join(f"cmp{channel}" for channel in range(CHANNELS))
    saved = " ".join(f"v({node})" for channel in range(CHANNELS) for node in trim_nodes(channel))
    comparators = "\n".join(comparator(channel) for channel in range(CHANNELS))
    return f"""eight-channel cal_sar in d_cosim, each channel on its own comparator
.include spice/cal_sar_cosim8.sp
.option method=gear reltol=1e-3 xtrtol=4

VDDD vddd 0 {{vddd}}
Vclk clk 0 sin({{vddd/2}} {{vddd/2}} 20Meg 0 0 -90)
Vrst rst_n 0 pwl(0 0 100n 0 102n {{vddd}})
Vstart cal_start 0 pwl(0 0 200n 0 202n {{vddd}} 300n {{vddd}} 302n 0)
Vrange range 0 0

* COMPARATORS
{comparators}

Xlogic clk rst_n cal_start range {cmps}
+ {trims}
+ fast sw_out sw_fb sw_cal sense_en busy done vddd 0 cal_sar_cosim8 vddd={{vddd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(busy) v(done) {saved}
shell cp "$ROOT/build/cal_sar_cosim8.vvp" cal_sar_cosim8.vvp
tran 2n {CLOCK_END} 0 20n
wrdata logic.txt v(busy) v(done) {saved}
.endc
.end
"""




def test_eight_searches_run_in_parallel(tmp_path):
    folder = run_cosim(tmp_path, "cosim8", "cal_sar_cosim8", deck())

    table = measure.read_table(folder / "logic.txt")
    time = table["time"]
    assert measure.sample(time, table["v(busy)"], 0.6e-6) > 1.1
    assert measure.sample(time, table["v(done)"], 5.0e-6) < 0.1
    assert measure.sample(time, table["v(done)"], CLOCK_END - 0.1e-6) > 1.1

    codes = []
    for channel in range(CHANNELS):
        code = 0
        for node in trim_nodes(channel):
            level = measure.sample(time, table[f"v({node})"], CLOCK_END - 0.1e-6)
            assert level < 0.1 or level > 1.1, f"{node} at {level:.3f} V"
            code = 2 * code + (level > 1.1)
        codes.append(code)
    assert codes == EXPECTED
