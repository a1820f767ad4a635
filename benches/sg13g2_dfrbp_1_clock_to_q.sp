sg13g2_dfrbp_1 clock to Q: the kit flip-flop under the stimulus of ssk_dffr_x1_clock_to_q.sp
* ssvbb.schematic_bench puts the models, .temp, vdd and the cell netlist after the title line.
* Clock, edges, reset, D and load are those of ssk_dffr_x1_clock_to_q.sp, with RESET_B in place of RB.

* supplies and load
v_vdd vdd 0 {vdd}
v_vss vss 0 0
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
c_q q 0 5f

* clock of 20 ns, rising edges cross VDD/2 at 10, 30 and 50 ns
v_clk clk 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)

* reset released at 3 ns, ahead of the first edge
v_reset_b reset_b 0 pwl(0 0 2.95n 0 3.05n {vdd})

* D crosses VDD/2 5 ns before the edges at 30 ns (to 1) and 50 ns (to 0)
v_d d 0 pwl(0 0 24.95n 0 25.05n {vdd} 44.95n {vdd} 45.05n 0)

* clock to Q, 50 % to 50 %
.meas tran clock_to_q_rise trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1
.meas tran clock_to_q_fall trig v(clk) val={vdd/2} rise=3 targ v(q) val={vdd/2} fall=1

.control
set num_threads=1
tran 10p 60n 0 10p
quit
.endc

.end
