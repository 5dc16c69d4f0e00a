comparator recovery after the top plate returns from a rail
* inn, the top plate, sits at an excursion from the operating point on, the clock
* decides once during it at 100 ns, and at 200 ns inn steps in 1 ns to vcm + x. A
* bisection on x finds the trip point at the clock edge that follows the step after
* 100, 75 or 50 ns. The shift is that trip point less the one without an excursion.
.option noinit

* The excursions start from the lowest and highest top plate that the CDAC's settling bench
* reports at any corner, rounded outwards to 10 mV. The highest is given against vdd, since
* the corners differ in vdd.
.csparam low_level = 0
.csparam high_below_vdd = 0.01

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 2.5u
Vcm inp 0 {vdd/2}
Vinn inn 0 pwl(0 0.05 200n 0.05 201n {vdd/2})
Vclk clk 0 pwl(0 0 100n 0 100.2n {vdd} 120n {vdd} 120.2n 0 300n 0 300.2n {vdd} 320n {vdd} 320.2n 0)
Xdut vdd vss inp inn ibias clk outp outn comparator

.control
let range = 200m
let resolution = 0.025m
let delays = vector(4)
let delays[0] = 100n
let delays[1] = 100n
let delays[2] = 75n
let delays[3] = 50n
let trip = vector(4)
let shift = vector(4)

* declared here, in the constant plot, so that they outlive each transient's plot
let last = 0
let decided = 0
let undecided = 0
let target = 0
let start = 0

* rails and vcm from the operating point, kept as variables while its plot goes
op
let found = v(vdd)
set supply = $&found
let found = v(inp)
set vcm = $&found
destroy $curplot
let supply = $supply
let vcm = $vcm
let lsb_mv = 1000*supply/1024
let levels = vector(2)
let levels[0] = low_level
let levels[1] = supply - high_below_vdd

* the first search has no excursion and gives the static trip point
let worst = 0
let side = 0
while side lt 2
  let level = levels[side]
  let k = 0
  if side eq 1
    let k = 1
  end
  while k lt 4

    * clock edge after the delay, and the end of the decision
    let edge = 200n + delays[k]
    let edge_top = edge + 0.2n
    let edge_fall = edge + 20n
    let edge_low = edge + 20.2n
    let stop = edge + 15n
    alter @Vclk[pwl] = [ 0 0 100n 0 100.2n $&supply 120n $&supply 120.2n 0 $&edge 0 $&edge_top $&supply $&edge_fall $&supply $&edge_low 0 ]

    * bisection on the residual x, both ends of the range first
    let lo = -range
    let hi = range
    let x = lo
    let step = 0
    while (hi - lo gt resolution) | (step lt 2)
      let target = vcm + x
      let start = level
      if k eq 0
        let start = target
      end
      alter @Vinn[pwl] = [ 0 $&start 200n $&start 201n $&target ]
      tran 0.5n $&stop
      let last = length(time) - 1
      let decided = v(outp)[last] - v(outn)[last]
      let undecided = abs(decided) lt supply/2
      destroy $curplot
      if undecided
        echo Error: the comparator did not decide at x = $&x V after the excursion to $&start V
        quit 1
      end
      if step eq 0
        if decided lt 0
          echo Error: the trip point lies below -$&range V, outside the search range
          quit 1
        end
        let x = hi
      else
        if step eq 1
          if decided gt 0
            echo Error: the trip point lies above $&range V, outside the search range
            quit 1
          end
        else
          if decided gt 0
            let lo = x
          else
            let hi = x
          end
        end
        let x = (lo + hi)/2
      end
      let step = step + 1
    end
    let trip[k] = (lo + hi)/2
    let k = k + 1
  end

  * shifts from the static trip point
  let shift = 1000*(trip - trip[0])
  if side eq 0
    let static_mv = 1000*trip[0]
    echo static_mv = $&static_mv
    let low_100_mv = shift[1]
    let low_75_mv = shift[2]
    let low_50_mv = shift[3]
    echo low_100_mv = $&low_100_mv
    echo low_75_mv = $&low_75_mv
    echo low_50_mv = $&low_50_mv
  else
    let high_100_mv = shift[1]
    let high_75_mv = shift[2]
    let high_50_mv = shift[3]
    echo high_100_mv = $&high_100_mv
    echo high_75_mv = $&high_75_mv
    echo high_50_mv = $&high_50_mv
  end
  let worst = max(worst, abs(shift[1]))
  let side = side + 1
end

let recovery_lsb = worst/lsb_mv
echo recovery_lsb = $&recovery_lsb
.endc
.end
