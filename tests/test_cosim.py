from flushrail import measure

from cosim_project import run_cosim


# The logic alone in d_cosim at a 10 MHz clock: BUSY must rise two or three clocks after
# CAL_START. The deck opens the compiled model as the benches do.
DECK = """cal_sar in d_cosim under a project path with capitals
.include spice/cal_sar_cosim.sp
.option method=gear reltol=1e-4 xtrtol=2

VDDD vddd 0 {vddd}
Vclk clk 0 pulse(0 {vddd} 50n 2n 2n 48n 100n)
Vrst rst_n 0 pwl(0 0 200n 0 202n {vddd})
Vstart cal_start 0 pwl(0 0 400n 0 402n {vddd} 600n {vddd} 602n 0)
Vrange range 0 {vddd}
Vcmp cmp 0 0

Xlogic clk rst_n cal_start range cmp trim4 trim3 trim2 trim1 trim0 fast sw_out sw_fb sw_cal sense_en busy done
+ vddd 0 cal_sar_cosim vddd={vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(busy) v(sw_cal)
shell cp "$ROOT/build/cal_sar_cosim.vvp" cal_sar_cosim.vvp
tran 2n 1.5u 0 20n
wrdata logic.txt v(busy) v(sw_cal)
.endc
.end
"""



def test_logic_runs_under_a_path_with_capitals(tmp_path):
    folder = run_cosim(tmp_path, "cosim", "cal_sar_cosim", DECK)

    table = measure.read_table(folder / "logic.txt")
    time, busy = table["time"], table["v(busy)"]
    assert measure.sample(time, busy, 0.35e-6) < 0.1
    assert measure.sample(time, busy, 1.4e-6) > 1.1
