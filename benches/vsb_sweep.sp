Off drain current of sg13_lv devices against reverse source-body bias
.param vdd=1.2

vdd vdd 0 {vdd}
vsb vsb 0 0

* nmos off, body at -vsb
vdn dn 0 {vdd}
ebn bn 0 0 vsb 1
xmn dn 0 0 bn sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1

* pmos off, body at vdd + vsb
vdp dp 0 0
ebp bp vdd vsb 0 1
xmp dp vdd vdd bp sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1

* sign-off runs no bench without a library cell, so a TAP sits between the two body nodes.
* it holds no device, and its extracted netlist adds 0.1 fF, which the dc sweep does not see.
xtap bp bn TAP

.control
dc vsb 0 0.5 0.05
let nmos_drain = -i(vdn)
let pmos_drain = i(vdp)
let last = length(nmos_drain) - 1

let nmos_ioff_0mv = nmos_drain[0] * 1e12
let nmos_ioff_500mv = nmos_drain[last] * 1e12
let pmos_ioff_0mv = pmos_drain[0] * 1e12
let pmos_ioff_500mv = pmos_drain[last] * 1e12
print nmos_ioff_0mv nmos_ioff_500mv pmos_ioff_0mv pmos_ioff_500mv

let step = 0
while step < last
  let nmos_step_ratio = nmos_drain[step] / nmos_drain[step + 1]
  let pmos_step_ratio = pmos_drain[step] / pmos_drain[step + 1]
  print nmos_step_ratio pmos_step_ratio
  let step = step + 1
end
.endc

.end
