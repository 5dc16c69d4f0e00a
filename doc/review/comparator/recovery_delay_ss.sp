comparator trip point against the time from a large step of inn to the clock, ss, 3.0 V, 125 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../../build/netlists/comparator.spice
.temp 125
.param vdd=3.0
.option noinit

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 2.5u
Vcm cm 0 {vdd/2}

* inn at vcm + previous from 100 ns, compared at 380 ns, then at vcm + residual from
* 713 ns - delay, with 5 ns edges, compared at 713 ns
Vprevious previous 0 dc -0.74
Vresidual residual 0 dc 0
Vdelay delay 0 dc 300n
Vramp_first ramp_first 0 pwl(0 0 100n 0 105n 1)
Bstep step 0 v = min(max((time - 713e-9 + v(delay))/5e-9, 0), 1)
Binn inn 0 v = v(cm) + (v(previous)*v(ramp_first))*(1 - v(step)) + v(residual)*v(step)
Vclk clk 0 pulse(0 {vdd} 380n 0.2n 0.2n 20n 333n)
Xdut vdd vss cm inn ibias clk outp outn comparator
Cload_p outp 0 10f
Cload_n outn 0 10f

.control
let delays = vector(5)
let delays[0] = 300n
let delays[1] = 100n
let delays[2] = 50n
let delays[3] = 25n
let delays[4] = 12n
let m = 0
while m lt 5
  alter Vdelay dc = delays[m]
  let lo = -20m
  let hi = 20m
  while hi - lo gt 0.01m
    let mid = (lo + hi)/2
    alter Vresidual dc = mid
    tran 0.05n 730n 0 0.2n
    let last = length(time) - 1
    * inn above inp means outn high
    let decided = v(outn)[last] - v(outp)[last]
    if decided gt 0
      let hi = mid
    else
      let lo = mid
    end
    destroy $curplot
  end
  let trip_mv = 1000*(lo + hi)/2
  let delay_ns = 1e9*delays[m]
  echo step $&delay_ns ns before the clock: trip point of inn - vcm at $&trip_mv mV
  let m = m + 1
end
.endc
.end
