SSK_DFFR_X1 static power: reset, capture of D = state, then asleep or awake with CLK low
* ssvbb.schematic_bench puts the models, .temp, vdd, state, asleep and the cell netlist after the
* title line, and a find at 1 ms of every node of the cell ahead of .control.
* Every source is named v_<port> and drives the node of that port, because the runner builds the
* .op deck from those names.

* supplies
v_vdd vdd 0 {vdd}
v_vss vss 0 0
xdut clk d rb s sb q vdd vss SSK_DFFR_X1

* clock of 10 ns with rising edges at 5 ns to 45 ns, then low
v_clk clk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd}
+ 50n {vdd} 50.1n 0)

* reset across the edge at 5 ns, D = Q from the edge at 15 ns on
v_rb rb 0 pwl(0 0 12n 0 12.1n {vdd})
v_d d 0 {state * vdd}

* with asleep = 1, SB falls 2 ns after the edge at 35 ns and S rises 2 ns after the next edge
v_sb sb 0 pwl(0 {vdd} 37n {vdd} 37.1n {(1 - asleep) * vdd})
v_s s 0 pwl(0 0 47n 0 47.1n {asleep * vdd})

* The virtual rails of a sleeping cell take milliseconds to settle, and Newton from the levels of a
* 1 us run failed in most sleep states, so the state is held for 1 ms in steps of up to 5 us. Gear
* integration keeps those long steps from ringing.
.option method=gear

.control
set num_threads=1
tran 10p 1010u 0 5u
quit
.endc

.end
