SSK_DFFR_X1 schematic: capture, reset, sleep with the clock running, wake with CLK high
* ssvbb.schematic_bench puts the models, .temp, vdd and the cell netlist after the title line.
* S and SB change 2 ns after a rising CLK, as from the flip-flops of a sleep controller.

* supplies and load
v_vdd vdd 0 {vdd}
v_vss vss 0 0
xdut clk d rb s sb q vdd vss SSK_DFFR_X1
c_q q 0 5f

* clock, rising edges at 5 ns + k * 10 ns
v_clk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* data, changed 3 ns after a rising CLK
v_d d 0 pwl(0 {vdd} 28n {vdd} 28.1n 0 38n 0 38.1n {vdd} 268n {vdd} 268.1n 0)

* reset across the rising CLK at 15 ns
v_rb rb 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 21n 0 21.1n {vdd})

* sleep holding 0 from 47 ns to 247 ns, sleep holding 1 from 277 ns to 477 ns
v_sb sb 0 pwl(0 {vdd} 37n {vdd} 37.1n 0 257n 0 257.1n {vdd} 267n {vdd} 267.1n 0 487n 0 487.1n {vdd})
v_s s 0 pwl(0 0 47n 0 47.1n {vdd} 247n {vdd} 247.1n 0 277n 0 277.1n {vdd} 477n {vdd} 477.1n 0)

* reset
.measure tran q_before_reset find v(q) at=6.9n
.measure tran q_in_reset find v(q) at=14n
.measure tran q_reset_max max v(q) from=9n to=25n

* capture of 1 at 25 ns and of 0 at 35 ns
.measure tran clk_q_rise trig v(clk) val={vdd/2} rise=1 td=24n targ v(q) val={vdd/2} rise=1 td=24n
.measure tran q_after_rise find v(q) at=34n
.measure tran clk_q_fall trig v(clk) val={vdd/2} rise=1 td=34n targ v(q) val={vdd/2} fall=1 td=34n
.measure tran q_after_fall find v(q) at=36.9n

* sleep holding 0 with D at 1
.measure tran zero_sb_fall when v(sb)={vdd/2} fall=1
.measure tran zero_s_rise when v(s)={vdd/2} rise=1
.measure tran zero_s_fall when v(s)={vdd/2} fall=1
.measure tran zero_q_sleep_max max v(q) from=37n to=247n
.measure tran zero_gck_sleep_max max v(xdut.gck) from=41n to=247n

* wake from 0, then capture of 1 at 265 ns
.measure tran zero_sb_rise when v(sb)={vdd/2} rise=1
.measure tran zero_clk_at_wake find v(clk) when v(sb)={vdd/2} rise=1
.measure tran zero_q_wake_max max v(q) from=247n to=265n
.measure tran zero_gck_wake_max max v(xdut.gck) from=247n to=265n
.measure tran zero_clk_q_wake trig v(clk) val={vdd/2} rise=1 td=264n targ v(q) val={vdd/2} rise=1 td=264n
.measure tran zero_q_after_wake find v(q) at=266.9n

* sleep holding 1 with D at 0
.measure tran one_sb_fall when v(sb)={vdd/2} fall=2
.measure tran one_s_rise when v(s)={vdd/2} rise=2
.measure tran one_s_fall when v(s)={vdd/2} fall=2
.measure tran one_q_sleep_min min v(q) from=267n to=477n
.measure tran one_gck_sleep_max max v(xdut.gck) from=271n to=477n

* wake from 1, then capture of 0 at 495 ns
.measure tran one_sb_rise when v(sb)={vdd/2} rise=2
.measure tran one_clk_at_wake find v(clk) when v(sb)={vdd/2} rise=2
.measure tran one_q_wake_min min v(q) from=477n to=495n
.measure tran one_gck_wake_max max v(xdut.gck) from=477n to=495n
.measure tran one_clk_q_wake trig v(clk) val={vdd/2} rise=1 td=494n targ v(q) val={vdd/2} fall=1 td=494n
* a max or min whose window passes the end of the run reads 0 without an error,
* so this last find must stay after every window, where it fails on a short run
.measure tran one_q_after_wake find v(q) at=499n

.control
* ngspice reads num_threads when the analysis is set up and ignores OMP_NUM_THREADS
set num_threads=1
tran 10p 500n 0 10p
quit
.endc

.end
