SSK_DFFR_X1 stopped clock: Q held through 30 us of CLK high after SB falls, then the sleep entry
* ssvbb.schematic_bench puts the models, .temp, vdd and the cell netlist after the title line.
* SB falls 2 ns after an enabled rising edge and CLK then stays high for 30 us. EN keeps its 1
* until CLK falls, so GCK stays high and the slave stays transparent to MB while D changes.

* supplies and load
v_vdd vdd 0 {vdd}
v_vss vss 0 0
xdut clk d rb s sb q vdd vss SSK_DFFR_X1
c_q q 0 5f

* clock of 10 ns, held high from 15 ns to 30020 ns and from 30075 ns to 60080 ns
v_clk clk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd}
+ 30020n {vdd} 30020.1n 0 30025n 0 30025.1n {vdd} 30030n {vdd} 30030.1n 0 30035n 0 30035.1n {vdd}
+ 30040n {vdd} 30040.1n 0 30045n 0 30045.1n {vdd} 30050n {vdd} 30050.1n 0 30055n 0 30055.1n {vdd}
+ 30060n {vdd} 30060.1n 0 30065n 0 30065.1n {vdd} 30070n {vdd} 30070.1n 0 30075n 0 30075.1n {vdd}
+ 60080n {vdd} 60080.1n 0 60085n 0 60085.1n {vdd} 60090n {vdd} 60090.1n 0 60095n 0 60095.1n {vdd}
+ 60100n {vdd} 60100.1n 0 60105n 0 60105.1n {vdd} 60110n {vdd} 60110.1n 0 60115n 0 60115.1n {vdd}
+ 60120n {vdd} 60120.1n 0 60125n 0 60125.1n {vdd} 60130n {vdd} 60130.1n 0 60135n 0 60135.1n {vdd}
+ 60140n {vdd} 60140.1n 0 60145n 0 60145.1n {vdd})

* reset across the edge at 5 ns
v_rb rb 0 pwl(0 0 7n 0 7.1n {vdd})

* capture of 1 at 15 ns and of 0 at 30075 ns, D changed 3 ns after each
v_d d 0 pwl(0 {vdd} 18n {vdd} 18.1n 0 30078n 0 30078.1n {vdd})

* stop holding 1, sleep from 30027 ns, wake with CLK high, stop holding 0, sleep from 60087 ns
v_sb sb 0 pwl(0 {vdd} 17n {vdd} 17.1n 0 30067n 0 30067.1n {vdd} 30077n {vdd} 30077.1n 0)
v_s s 0 pwl(0 0 30027n 0 30027.1n {vdd} 30057n {vdd} 30057.1n 0 60087n 0 60087.1n {vdd})

* stop holding 1 with D at 0
.measure tran high_clk_at_sb_fall find v(clk) when v(sb)={vdd/2} fall=1
.measure tran high_clk_min min v(clk) from=16n to=30019n
.measure tran high_gck_min min v(xdut.gck) from=20n to=30019n
.measure tran high_q_min min v(q) from=20n to=30020n
.measure tran high_mb_end find v(xdut.mb) at=30019n
.measure tran high_ma_end find v(xdut.ma) at=30019n

* sleep entry after it
.measure tran high_en_fall when v(xdut.en)={vdd/2} fall=1
.measure tran high_clk_at_en_fall find v(clk) when v(xdut.en)={vdd/2} fall=1
.measure tran high_s_rise when v(s)={vdd/2} rise=1
.measure tran high_q_entry_min min v(q) from=30020n to=30057n
.measure tran high_gck_entry_max max v(xdut.gck) from=30022n to=30057n

* stop holding 0 with D at 1
.measure tran low_clk_at_sb_fall find v(clk) when v(sb)={vdd/2} fall=2
.measure tran low_clk_min min v(clk) from=30076n to=60079n
.measure tran low_gck_min min v(xdut.gck) from=30080n to=60079n
.measure tran low_q_max max v(q) from=30080n to=60080n
.measure tran low_mb_end find v(xdut.mb) at=60079n
.measure tran low_ma_end find v(xdut.ma) at=60079n

* sleep entry after it
.measure tran low_en_fall when v(xdut.en)={vdd/2} fall=2
.measure tran low_clk_at_en_fall find v(clk) when v(xdut.en)={vdd/2} fall=2
.measure tran low_s_rise when v(s)={vdd/2} rise=2
.measure tran low_q_entry_max max v(q) from=60080n to=60149n
.measure tran low_gck_entry_max max v(xdut.gck) from=60082n to=60149n
* a max or min whose window passes the end of the run reads 0 without an error,
* so this last find must stay after every window, where it fails on a short run
.measure tran low_q_end find v(q) at=60149n

.control
* ngspice reads num_threads when the analysis is set up and ignores OMP_NUM_THREADS
set num_threads=1
* CLK stands still for all but 0.2 us of the run, so the step is limited to 5 ns, not 10 ps
tran 1n 60150n 0 5n
quit
.endc

.end
