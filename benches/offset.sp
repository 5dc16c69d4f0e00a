comparator offset, by bisection on the differential input at vcm = vdd/2
* One run is one mismatch draw. Each step alters the input sources and reruns the
* transient without reset, so that every step tests the same comparator.
.option noinit
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 2.5u
Vcm cm 0 {vdd/2}
Vplus inp cm dc 0
Vminus cm inn dc 0
Vclk clk 0 pulse(0 {vdd} 60n 0.2n 0.2n 30n 120n)
Xdut vdd vss inp inn ibias clk outp outn comparator

* The SR latch holds the previous decision, which can move the threshold. At the start,
* 1 mS pulls outp to 0 (state 1) or to vdd (state -1), and outn the other way. The clock
* rises 60 ns later, because a flip of the SR latch kicks the preamplifier outputs through
* the wiring, and in the converter they have the clock's 313 ns low phase to recover.
Vstate state 0 dc 1
Vwindow window 0 pulse(0 1 0.1n 0.05n 0.05n 0.5n 1)
Bpreset_p outp 0 i = 1m*v(window)*(v(outp) - v(vdd)*(1 - v(state))/2)
Bpreset_n outn 0 i = 1m*v(window)*(v(outn) - v(vdd)*(1 + v(state))/2)

.control
* a test sets searches to 2 to show that a repeated search gives the same offset
set searches = 1
let range = 25m
let resolution = 0.025m

let search = 0
let state = 0
let trip = vector(2)
let lo = 0
let hi = 0
let differential = 0
let last = 0
let decided = 0
let undecided = 0
let vos_mv = 0
let hysteresis_mv = 0

while search lt $searches

  * a trip point after each previous decision
  let state = 0
  while state lt 2
    alter Vstate dc = 1 - 2*state
    let lo = -range
    let hi = range
    let differential = lo
    let step = 0
    while (hi - lo gt resolution) | (step lt 2)

      * one decision at this differential input
      alter Vplus dc = differential/2
      alter Vminus dc = differential/2
      * Steps of up to 0.5 ns, where 0.1 ns found the same trip points within one step of the
      * bisection on 40 draws and took 2.5 times as long.
      tran 0.1n 71n 0 0.5n
      let last = length(time) - 1
      let decided = v(outp)[last] - v(outn)[last]
      let undecided = abs(decided) lt v(vdd)[last]/2
      destroy $curplot
      if undecided
        echo Error: the comparator did not decide at a differential input of $&differential V
        quit 1
      end

      * both ends of the range first, then bisection
      if step eq 0
        if decided gt 0
          echo Error: the offset lies below -$&range V, outside the search range
          quit 1
        end
        let differential = hi
      else
        if step eq 1
          if decided lt 0
            echo Error: the offset lies above $&range V, outside the search range
            quit 1
          end
        else
          if decided gt 0
            let hi = differential
          else
            let lo = differential
          end
        end
        let differential = (lo + hi)/2
      end
      let step = step + 1
    end
    let trip[state] = (lo + hi)/2
    let state = state + 1
  end

  let vos_mv = 1000*(trip[0] + trip[1])/2
  let hysteresis_mv = 1000*(trip[0] - trip[1])/2
  echo vos_mv = $&vos_mv
  echo hysteresis_mv = $&hysteresis_mv
  let search = search + 1
end
.endc
.end
