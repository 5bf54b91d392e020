VGA unit off load switch, one leg off at 100 MHz with X and Y 0.3 V peak in antiphase about VDD, against the 2500 ohm setting
* benches/studies/vga_off_switch.tcl puts the models, .temp and vdd of each corner after this title.
.options reltol=1e-4 method=gear

* bench stimulus
vx x 0 sin({vdd} 0.3 100meg)
vy y 0 sin({vdd} -0.3 100meg)

* The on load is drawn across the same ideal sources, so it sets the bound without moving the switch's terminals.
* It is the 2500 ohm setting, which carries the least signal current of any setting at this swing.
.param load_ohm=2500
rload x y {load_ohm}

* Each switch is drawn as 5 um fingers counted by m, because with nf ngspice bins the model on the total width unless ngbehavior is hsa.
* The kit's subcircuit defaults ad and as to zero, so each finger is given half of a shared 0.29 um strip on each side.

* single 500 um switch, gate and n-well to x through 100 kohm
xsingle_100k x gate_single_100k y well_single_100k sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=100
rgate_single_100k gate_single_100k x 100k
rwell_single_100k well_single_100k x 100k

* single 500 um switch, gate and n-well to x through 1 kohm
xsingle_1k x gate_single_1k y well_single_1k sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=100
rgate_single_1k gate_single_1k x 1k
rwell_single_1k well_single_1k x 1k

* series pair of 1000 um switches, the same on-resistance as one 500 um switch
xpair_x x gate_pair_x pair_middle well_pair_x sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=200
xpair_y pair_middle gate_pair_y y well_pair_y sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=200
rgate_pair_x gate_pair_x x 100k
rwell_pair_x well_pair_x x 100k
rgate_pair_y gate_pair_y y 100k
rwell_pair_y well_pair_y y 100k

.control
save v(x) v(y) v(pair_middle) v(gate_single_100k) v(gate_single_1k) v(gate_pair_x) @rload[i]
+ @m.xsingle_100k.msky130_fd_pr__pfet_01v8[id] @m.xsingle_1k.msky130_fd_pr__pfet_01v8[id]
+ @m.xpair_x.msky130_fd_pr__pfet_01v8[id] @m.xpair_y.msky130_fd_pr__pfet_01v8[id]

* settle 300 ns, then five periods on a 10 ps grid
tran 10p 350n 300n 10p
linearize

* bound from the on load
let load_peak_ua = 1e6 * vecmax(abs(@rload[i]))
let bound_ua = 0.01 * load_peak_ua
print load_peak_ua bound_ua

* The current is the channel current from X to Y, read from the device's drain current,
* so the displacement current of the junction and overlap capacitances is left out.
* The kit device reports that current as a magnitude in either direction, so its sign is taken from the voltage across the channel.
let single_100k = @m.xsingle_100k.msky130_fd_pr__pfet_01v8[id] * (2 * (v(x) gt v(y)) - 1)
let single_1k = @m.xsingle_1k.msky130_fd_pr__pfet_01v8[id] * (2 * (v(x) gt v(y)) - 1)
let pair_x = @m.xpair_x.msky130_fd_pr__pfet_01v8[id] * (2 * (v(x) gt v(pair_middle)) - 1)
let pair_y = @m.xpair_y.msky130_fd_pr__pfet_01v8[id] * (2 * (v(pair_middle) gt v(y)) - 1)

* single switches
let single_100k_peak_ua = 1e6 * vecmax(abs(single_100k))
let single_100k_mean_ua = 1e6 * mean(single_100k)
let single_100k_gate_swing_v = vecmax(v(gate_single_100k)) - vecmin(v(gate_single_100k))
let single_100k_under = single_100k_peak_ua lt bound_ua
let single_1k_peak_ua = 1e6 * vecmax(abs(single_1k))
let single_1k_mean_ua = 1e6 * mean(single_1k)
let single_1k_gate_swing_v = vecmax(v(gate_single_1k)) - vecmin(v(gate_single_1k))
let single_1k_under = single_1k_peak_ua lt bound_ua

* series pair, judged on the larger of its two devices' peaks
let pair_100k_x_peak_ua = 1e6 * vecmax(abs(pair_x))
let pair_100k_x_mean_ua = 1e6 * mean(pair_x)
let pair_100k_y_peak_ua = 1e6 * vecmax(abs(pair_y))
let pair_100k_y_mean_ua = 1e6 * mean(pair_y)
let pair_100k_gate_swing_v = vecmax(v(gate_pair_x)) - vecmin(v(gate_pair_x))
let pair_100k_peak_ua = (pair_100k_x_peak_ua + pair_100k_y_peak_ua + abs(pair_100k_x_peak_ua - pair_100k_y_peak_ua)) / 2
let pair_100k_under = pair_100k_peak_ua lt bound_ua

print single_100k_peak_ua single_100k_mean_ua single_100k_gate_swing_v bound_ua single_100k_under
print single_1k_peak_ua single_1k_mean_ua single_1k_gate_swing_v bound_ua single_1k_under
print pair_100k_x_peak_ua pair_100k_x_mean_ua pair_100k_y_peak_ua pair_100k_y_mean_ua pair_100k_gate_swing_v
print pair_100k_peak_ua bound_ua pair_100k_under
.endc
.end
