SSK_DFFR_X1 schematic: capture, reset, sleep with the clock running, wake with CLK high, RB in sleep and wake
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
v_d d 0 pwl(0 {vdd} 28n {vdd} 28.1n 0 38n 0 38.1n {vdd} 268n {vdd} 268.1n 0
+ 498n 0 498.1n {vdd} 508n {vdd} 508.1n 0 568n 0 568.1n {vdd} 598n {vdd} 598.1n 0 628n 0 628.1n {vdd})

* reset across the rising CLK at 15 ns, then pulses at 538 ns asleep and at 579 ns and 649 ns with S and SB low
v_rb rb 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 21n 0 21.1n {vdd} 538n {vdd} 538.1n 0 558n 0 558.1n {vdd}
+ 579n {vdd} 579.1n 0 584n 0 584.1n {vdd} 649n {vdd} 649.1n 0 654n 0 654.1n {vdd})

* sleep holding 0 from 47 ns to 247 ns, sleep holding 1 from 277 ns to 477 ns,
* sleep with an RB pulse from 517 ns to 577 ns, sleep holding 1 from 607 ns to 647 ns
v_sb sb 0 pwl(0 {vdd} 37n {vdd} 37.1n 0 257n 0 257.1n {vdd} 267n {vdd} 267.1n 0 487n 0 487.1n {vdd}
+ 507n {vdd} 507.1n 0 587n 0 587.1n {vdd} 597n {vdd} 597.1n 0 657n 0 657.1n {vdd})
v_s s 0 pwl(0 0 47n 0 47.1n {vdd} 247n {vdd} 247.1n 0 277n 0 277.1n {vdd} 477n {vdd} 477.1n 0
+ 517n 0 517.1n {vdd} 577n {vdd} 577.1n 0 607n 0 607.1n {vdd} 647n {vdd} 647.1n 0)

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
.measure tran zero_vvdd_asleep find v(xdut.vvdd) at=246n
.measure tran zero_vvss_asleep find v(xdut.vvss) at=246n
.measure tran zero_mb_asleep find v(xdut.mb) at=246n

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
.measure tran one_vvdd_asleep find v(xdut.vvdd) at=476n
.measure tran one_vvss_asleep find v(xdut.vvss) at=476n
.measure tran one_mb_asleep find v(xdut.mb) at=476n

* wake from 1, then capture of 0 at 495 ns
.measure tran one_sb_rise when v(sb)={vdd/2} rise=2
.measure tran one_clk_at_wake find v(clk) when v(sb)={vdd/2} rise=2
.measure tran one_q_wake_min min v(q) from=477n to=495n
.measure tran one_gck_wake_max max v(xdut.gck) from=477n to=495n
.measure tran one_clk_q_wake trig v(clk) val={vdd/2} rise=1 td=494n targ v(q) val={vdd/2} fall=1 td=494n
.measure tran one_q_after_wake find v(q) at=499n

* capture of 1 at 505 ns, sleep with D at 0, RB pulse asleep
.measure tran asleep_sb_fall when v(sb)={vdd/2} fall=3
.measure tran asleep_s_rise when v(s)={vdd/2} rise=3
.measure tran asleep_rb_fall when v(rb)={vdd/2} fall=2
.measure tran asleep_q_before_reset find v(q) at=537n
.measure tran asleep_q_in_reset find v(q) at=557n
.measure tran asleep_rb_rise when v(rb)={vdd/2} rise=2
.measure tran asleep_q_after_max max v(q) from=557n to=577n
.measure tran asleep_s_fall when v(s)={vdd/2} fall=3

* RB pulse with S and SB low and Q = 0, then capture of 1 at 595 ns
.measure tran asleep_wake_rb_fall when v(rb)={vdd/2} fall=3
.measure tran asleep_wake_q_in_reset find v(q) at=583.9n
.measure tran asleep_wake_rb_rise when v(rb)={vdd/2} rise=3
.measure tran asleep_sb_rise when v(sb)={vdd/2} rise=3
.measure tran asleep_clk_at_wake find v(clk) when v(sb)={vdd/2} rise=3
.measure tran asleep_q_wake_max max v(q) from=577n to=595n
.measure tran asleep_gck_wake_max max v(xdut.gck) from=577n to=595n
.measure tran asleep_clk_q_wake trig v(clk) val={vdd/2} rise=1 td=594n targ v(q) val={vdd/2} rise=1 td=594n
.measure tran asleep_q_after_wake find v(q) at=596.9n

* sleep holding 1 with D at 0, then D at 1
* This short sleep stores the Q = 1 that the next RB pulse clears, because nothing is captured
* between a reset asleep and the wake.
.measure tran waking_sb_fall when v(sb)={vdd/2} fall=4
.measure tran waking_s_rise when v(s)={vdd/2} rise=4
.measure tran waking_q_sleep_min min v(q) from=597n to=647n
.measure tran waking_s_fall when v(s)={vdd/2} fall=4

* RB pulse with S and SB low and Q = 1, then capture of 1 at 665 ns
.measure tran waking_rb_fall when v(rb)={vdd/2} fall=4
.measure tran waking_q_in_reset find v(q) at=653.9n
.measure tran waking_rb_rise when v(rb)={vdd/2} rise=4
.measure tran waking_sb_rise when v(sb)={vdd/2} rise=4
.measure tran waking_clk_at_wake find v(clk) when v(sb)={vdd/2} rise=4
.measure tran waking_q_wake_max max v(q) from=654n to=665n
.measure tran waking_gck_wake_max max v(xdut.gck) from=647n to=665n
.measure tran waking_clk_q_wake trig v(clk) val={vdd/2} rise=1 td=664n targ v(q) val={vdd/2} rise=1 td=664n
* a max or min whose window passes the end of the run reads 0 without an error,
* so this last find must stay after every window, where it fails on a short run
.measure tran waking_q_after_wake find v(q) at=666.9n

.control
* ngspice reads num_threads when the analysis is set up and ignores OMP_NUM_THREADS
set num_threads=1
tran 10p 670n 0 10p
quit
.endc

.end
