CDAC hand-over: non-overlap of the input gates and the drivers at both edges of sample_d
* sample_d falls at 20 ns with the first trial's word, only the 512 up, and rises at 70 ns.
* The gap is the time from the last gate of the input gates crossing vdd/2 to the first gate
* of a driver crossing it, and at the rising edge the other way round. The skew is the spread
* of the drivers' crossings. Every driver that moves at the hand-over is probed: the 512's up
* driver, the down drivers of the other binary bits, and the terminator's, which enable gates.
.option noinit

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vdd}
Vcm vcm 0 {vdd/2}
Vin vin 0 {vdd/2}
Vsample sample 0 pwl(0 {vdd} 15n {vdd} 15.2n 0 70n 0 70.2n {vdd})
Vsample_d sample_d 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 70n 0 70.2n {vdd})
Vb10 b[10] 0 {vdd}
Vb9 b[9] 0 0
Vb8 b[8] 0 0
Vb7 b[7] 0 0
Vb6 b[6] 0 0
Vb5 b[5] 0 0
Vb4 b[4] 0 0
Vb3 b[3] 0 0
Vb2 b[2] 0 0
Vb1 b[1] 0 0
Vb0 b[0] 0 0

Xdut vdd vss vin vrefp vcm sample sample_d b[10] b[9] b[8] b[7] b[6] b[5] b[4] b[3] b[2] b[1] b[0] top cdac

.control
tran 5p 110n 0 20p
let half = v(vdd)[0]/2

* falling edge of sample_d: input gates off, then every driver on
meas tran off_n when v(xdut.hold)=half fall=1
meas tran off_p when v(xdut.hold_b)=half rise=1
meas tran on_up10 when v(xdut.up_b[10])=half fall=1
meas tran on_down9 when v(xdut.down[9])=half rise=1
meas tran on_down8 when v(xdut.down[8])=half rise=1
meas tran on_down7 when v(xdut.down[7])=half rise=1
meas tran on_down6 when v(xdut.down[6])=half rise=1
meas tran on_down4 when v(xdut.down[4])=half rise=1
meas tran on_down3 when v(xdut.down[3])=half rise=1
meas tran on_down2 when v(xdut.down[2])=half rise=1
meas tran on_down1 when v(xdut.down[1])=half rise=1
meas tran on_down0 when v(xdut.down[0])=half rise=1
meas tran on_terminator when v(xdut.enable)=half rise=1

* rising edge of sample_d: every driver off, then the input gates on
meas tran release_up10 when v(xdut.up_b[10])=half rise=1
meas tran release_down9 when v(xdut.down[9])=half fall=1
meas tran release_down8 when v(xdut.down[8])=half fall=1
meas tran release_down7 when v(xdut.down[7])=half fall=1
meas tran release_down6 when v(xdut.down[6])=half fall=1
meas tran release_down4 when v(xdut.down[4])=half fall=1
meas tran release_down3 when v(xdut.down[3])=half fall=1
meas tran release_down2 when v(xdut.down[2])=half fall=1
meas tran release_down1 when v(xdut.down[1])=half fall=1
meas tran release_down0 when v(xdut.down[0])=half fall=1
meas tran release_terminator when v(xdut.enable)=half fall=1
meas tran close_n when v(xdut.hold)=half rise=1
meas tran close_p when v(xdut.hold_b)=half fall=1

let drivers_on = vector(11)
let drivers_on[0] = on_up10
let drivers_on[1] = on_down9
let drivers_on[2] = on_down8
let drivers_on[3] = on_down7
let drivers_on[4] = on_down6
let drivers_on[5] = on_down4
let drivers_on[6] = on_down3
let drivers_on[7] = on_down2
let drivers_on[8] = on_down1
let drivers_on[9] = on_down0
let drivers_on[10] = on_terminator
let drivers_off = vector(11)
let drivers_off[0] = release_up10
let drivers_off[1] = release_down9
let drivers_off[2] = release_down8
let drivers_off[3] = release_down7
let drivers_off[4] = release_down6
let drivers_off[5] = release_down4
let drivers_off[6] = release_down3
let drivers_off[7] = release_down2
let drivers_off[8] = release_down1
let drivers_off[9] = release_down0
let drivers_off[10] = release_terminator

let handover_gap_ns = 1e9*(vecmin(drivers_on) - max(off_n, off_p))
let handover_skew_ns = 1e9*(vecmax(drivers_on) - vecmin(drivers_on))
let release_gap_ns = 1e9*(min(close_n, close_p) - vecmax(drivers_off))
let release_skew_ns = 1e9*(vecmax(drivers_off) - vecmin(drivers_off))
let inputs_off_ns = 1e9*(max(off_n, off_p) - 20.1n)
echo inputs_off_ns = $&inputs_off_ns
echo handover_gap_ns = $&handover_gap_ns
echo handover_skew_ns = $&handover_skew_ns
echo release_gap_ns = $&release_gap_ns
echo release_skew_ns = $&release_skew_ns
.endc
.end
