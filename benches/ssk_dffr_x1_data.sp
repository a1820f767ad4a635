SSK_DFFR_X1 D setup and hold after an earlier capture: D moves away from the stored level and back around the measured edge
* ssvbb.data_bench puts the models, .temp, vdd, stored, away, back, ramp and the cell netlist after the
* title line. away and back are the times from the 50 % point of the measured CLK edge to those of D
* leaving stored and coming back to it, ramp the full length of the straight CLK and D ramps, all in
* seconds.

* supplies, awake throughout, 1 fF on Q
v_vdd vdd 0 {vdd}
v_vss vss 0 0
v_s s 0 0
v_sb sb 0 {vdd}
xdut clk d rb s sb q vdd vss SSK_DFFR_X1
c_q q 0 1f

* reset released at 0.2 ns
v_rb rb 0 pwl(0 0 0.15n 0 0.25n {vdd})

* rising edges cross VDD/2 at 0.8 ns (stores D = stored) and 6.8 ns (measured), the clock falls at 2.8 ns
v_clk clk 0 pwl(0 0 {0.8n - ramp / 2} 0 {0.8n + ramp / 2} {vdd} {2.8n - ramp / 2} {vdd} {2.8n + ramp / 2} 0
+ {6.8n - ramp / 2} 0 {6.8n + ramp / 2} {vdd})

* D at stored, at the other level from away to back
v_d d 0 pwl(0 {stored * vdd} {6.8n + away - ramp / 2} {stored * vdd} {6.8n + away + ramp / 2} {(1 - stored) * vdd}
+ {6.8n + back - ramp / 2} {(1 - stored) * vdd} {6.8n + back + ramp / 2} {stored * vdd})

* Q 2.5 ns after the measured edge, and after the first capture
.meas tran q_end find v(q) at=9.3n
.meas tran q_stored find v(q) at=3.8n

* Steps of 1.9 ps, because every verdict was the same at 1.3, 1.9 and 5 ps, and steps of exactly 1 or
* 2 ps stalled ngspice at a breakpoint (timestep too small).
.control
set num_threads=1
tran 10p 9.35n 0 1.9p
quit
.endc

.end
