CDAC top-plate settling over three conversions of 333 ns cycles
* The top plate must lie within 0.1 LSB of its final value 100 ns before each clock edge, so
* that the comparator's preamplifier has come back from the step. The clock comes 280 ns after
* each switching, as the plan gives the DAC, so we read the plate 180 ns after it. The final
* value of each word comes from a second transient that holds every word for 1 us.

* reltol=2e-4, because at the default of 1e-3 the solver alone moves the floating top plate by
* about 0.1 LSB after a large step, and at 1e-4 the transient at ff crawled for over 10 minutes
* when the widest switches grew from 215 um to 215.04 um. Gear integration, because the
* trapezoidal rule stalled at the first trial of the third conversion at tt.
.option noinit reltol=2e-4 method=gear
.param cycle = 333n
.param track = 300n
.param gap = 5n
.param length = {track + gap + 11*cycle}
.func at(n, k) {n*length + track + gap + k*cycle}
.csparam period = {cycle}
.csparam start = {track + gap + 0.5n}
.csparam conversion = {length}
.csparam stop = {3*length}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vdd}
Vcm vcm 0 {vdd/2}

* sample falls gap before sample_d, and both rise together at the start of a conversion
Vsample sample 0 pwl(0 {vdd}
+ {at(0,0)-gap} {vdd} {at(0,0)-gap+1n} 0 {1*length} 0 {1*length+1n} {vdd}
+ {at(1,0)-gap} {vdd} {at(1,0)-gap+1n} 0 {2*length} 0 {2*length+1n} {vdd}
+ {at(2,0)-gap} {vdd} {at(2,0)-gap+1n} 0)
Vsample_d sample_d 0 pwl(0 {vdd}
+ {at(0,0)} {vdd} {at(0,0)+1n} 0 {1*length} 0 {1*length+1n} {vdd}
+ {at(1,0)} {vdd} {at(1,0)+1n} 0 {2*length} 0 {2*length+1n} {vdd}
+ {at(2,0)} {vdd} {at(2,0)+1n} 0)

* vin and the word change 10 ns into each tracking phase
Vin vin 0 pwl(0 0
+ {1*length+10n} 0 {1*length+11n} {vdd}
+ {2*length+10n} {vdd} {2*length+11n} {0.3337*vdd})

* The edges of switching k of conversion n start at at(n, k), in the search order 512, 256,
* 128, 64, 32, 16, 16r, 8, 4, 2, 1. Switching 0 is the first trial, with only the 512 up. Each
* later one raises the next capacitor and lowers the one before when the search dropped it.
*
* | conversion | vin         | kept                          | sum  |
* | 0          | 0           | none                          | 0    |
* | 1          | vrefp       | 512 256 128 64 32 16 16r      | 1024 |
* | 2          | 0.3337 vdd  | 256 64 16 4 1                 | 341  |
*
* The input of conversion 2 makes the search keep and drop capacitors in turn.

* b[10], the 512
Vb10 b[10] 0 pwl(0 {vdd}
+ {at(0,1)} {vdd} {at(0,1)+1n} 0
+ {1*length+10n} 0 {1*length+11n} {vdd}
+ {at(2,1)} {vdd} {at(2,1)+1n} 0)

* b[9], the 256
Vb9 b[9] 0 pwl(0 0
+ {at(0,1)} 0 {at(0,1)+1n} {vdd} {at(0,2)} {vdd} {at(0,2)+1n} 0
+ {at(1,1)} 0 {at(1,1)+1n} {vdd} {2*length+10n} {vdd} {2*length+11n} 0
+ {at(2,1)} 0 {at(2,1)+1n} {vdd})

* b[8], the 128
Vb8 b[8] 0 pwl(0 0
+ {at(0,2)} 0 {at(0,2)+1n} {vdd} {at(0,3)} {vdd} {at(0,3)+1n} 0
+ {at(1,2)} 0 {at(1,2)+1n} {vdd} {2*length+10n} {vdd} {2*length+11n} 0
+ {at(2,2)} 0 {at(2,2)+1n} {vdd} {at(2,3)} {vdd} {at(2,3)+1n} 0)

* b[7], the 64
Vb7 b[7] 0 pwl(0 0
+ {at(0,3)} 0 {at(0,3)+1n} {vdd} {at(0,4)} {vdd} {at(0,4)+1n} 0
+ {at(1,3)} 0 {at(1,3)+1n} {vdd} {2*length+10n} {vdd} {2*length+11n} 0
+ {at(2,3)} 0 {at(2,3)+1n} {vdd})

* b[6], the 32
Vb6 b[6] 0 pwl(0 0
+ {at(0,4)} 0 {at(0,4)+1n} {vdd} {at(0,5)} {vdd} {at(0,5)+1n} 0
+ {at(1,4)} 0 {at(1,4)+1n} {vdd} {2*length+10n} {vdd} {2*length+11n} 0
+ {at(2,4)} 0 {at(2,4)+1n} {vdd} {at(2,5)} {vdd} {at(2,5)+1n} 0)

* b[4], the 16
Vb4 b[4] 0 pwl(0 0
+ {at(0,5)} 0 {at(0,5)+1n} {vdd} {at(0,6)} {vdd} {at(0,6)+1n} 0
+ {at(1,5)} 0 {at(1,5)+1n} {vdd} {2*length+10n} {vdd} {2*length+11n} 0
+ {at(2,5)} 0 {at(2,5)+1n} {vdd})

* b[5], the 16r
Vb5 b[5] 0 pwl(0 0
+ {at(0,6)} 0 {at(0,6)+1n} {vdd} {at(0,7)} {vdd} {at(0,7)+1n} 0
+ {at(1,6)} 0 {at(1,6)+1n} {vdd} {2*length+10n} {vdd} {2*length+11n} 0
+ {at(2,6)} 0 {at(2,6)+1n} {vdd} {at(2,7)} {vdd} {at(2,7)+1n} 0)

* b[3], the 8
Vb3 b[3] 0 pwl(0 0
+ {at(0,7)} 0 {at(0,7)+1n} {vdd} {at(0,8)} {vdd} {at(0,8)+1n} 0
+ {at(1,7)} 0 {at(1,7)+1n} {vdd} {at(1,8)} {vdd} {at(1,8)+1n} 0
+ {at(2,7)} 0 {at(2,7)+1n} {vdd} {at(2,8)} {vdd} {at(2,8)+1n} 0)

* b[2], the 4
Vb2 b[2] 0 pwl(0 0
+ {at(0,8)} 0 {at(0,8)+1n} {vdd} {at(0,9)} {vdd} {at(0,9)+1n} 0
+ {at(1,8)} 0 {at(1,8)+1n} {vdd} {at(1,9)} {vdd} {at(1,9)+1n} 0
+ {at(2,8)} 0 {at(2,8)+1n} {vdd})

* b[1], the 2
Vb1 b[1] 0 pwl(0 0
+ {at(0,9)} 0 {at(0,9)+1n} {vdd} {at(0,10)} {vdd} {at(0,10)+1n} 0
+ {at(1,9)} 0 {at(1,9)+1n} {vdd} {at(1,10)} {vdd} {at(1,10)+1n} 0
+ {at(2,9)} 0 {at(2,9)+1n} {vdd} {at(2,10)} {vdd} {at(2,10)+1n} 0)

* b[0], the 1
Vb0 b[0] 0 pwl(0 0
+ {at(0,10)} 0 {at(0,10)+1n} {vdd} {at(0,11)} {vdd} {at(0,11)+1n} 0
+ {at(1,10)} 0 {at(1,10)+1n} {vdd} {at(1,11)} {vdd} {at(1,11)+1n} 0
+ {at(2,10)} 0 {at(2,10)+1n} {vdd})

Xdut vdd vss vin vrefp vcm sample sample_d b[10] b[9] b[8] b[7] b[6] b[5] b[4] b[3] b[2] b[1] b[0] top cdac

.control
let hold = 1u
let clock = 280n
let check = clock - 100n
let steps = 33
let switching = vector(33)
let wanted = vector(66)
let values = vector(66)
let early = vector(33)
let late = vector(33)
let tail = vector(33)
let final = vector(33)
let error = vector(33)
let settle = vector(33)

* declared here, in the constant plot, so that they outlive each transient's plot
let cycle = period
let end = 0
let at = 0
let index = 0
let after = 0
let point = 0
let step = 0
let n = 0
let lsb = 0
let tolerance = 0
let inside = 0
let outside = 0
let last = 0
let next = 0
let distance = 0
let step_error = 0
let step_settling = 0
let step_drift = 0

* conversions at the cycle of the converter
* A step of at most 2 ns, with which a tail of 20 ns still reads about 2 % low at the check.
let end = stop
tran 0.1n $&end 0 2n
if time[length(time) - 1] lt end
  echo Error: the transient at the cycle of the converter stopped early
  quit 1
end
set conversions = $curplot

* switchings at the middle of each edge of sample_d or the word
let step = 0
while step lt steps
  let n = floor(step/11)
  let switching[step] = n*conversion + start + (step - 11*n)*cycle
  let wanted[step] = switching[step] + check
  let wanted[step + steps] = switching[step] + cycle - 1n
  let step = step + 1
end

* top plate at the wanted times, interpolated between time points
let point = 0
while point lt 2*steps
  let at = wanted[point]
  let index = floor(mean(time lt at)*length(time) + 0.5) - 1
  let after = index + 1
  let values[point] = v(top)[index] + (v(top)[after] - v(top)[index])*(at - time[index])/(time[after] - time[index])
  let point = point + 1
end
let early = values[0,32]
let late = values[33,65]

* the same conversions with every word held for hold, for the tail after a cycle
alterparam cycle = $&hold
reset
let end = stop
tran 0.1n $&end 0 10n
if time[length(time) - 1] lt end
  echo Error: the transient with long holds stopped early
  quit 1
end
let step = 0
while step lt steps
  let n = floor(step/11)
  let at = n*conversion + start + (step - 11*n)*hold
  let wanted[step] = at + cycle - 1n
  let wanted[step + steps] = at + hold - 1n
  let step = step + 1
end
let point = 0
while point lt 2*steps
  let at = wanted[point]
  let index = floor(mean(time lt at)*length(time) + 0.5) - 1
  let after = index + 1
  let values[point] = v(top)[index] + (v(top)[after] - v(top)[index])*(at - time[index])/(time[after] - time[index])
  let point = point + 1
end
let tail = values[33,65] - values[0,32]

* one LSB of the input on the top plate, from the first trials at vin = 0 and vin = vrefp
let lsb = (values[33] - values[44])/1024
if lsb lt v(vdd)[0]/2048
  echo Error: the first trials at vin = 0 and vin = vrefp lie less than half of vdd apart
  quit 1
end
let tolerance = 0.1*lsb
destroy $curplot

* Each final value is the plate at the end of its cycle plus the tail that the long hold
* adds. Both parts are differences within one transient, so the charge that the solver
* loses differently in the two transients does not enter.
setplot $conversions
let final = late + tail
let error = abs(early - final)/lsb

* settling time, from the last time point outside the band to the crossing after it
let points = vector(length(time))
let step = 0
while step lt steps
  let distance = abs(v(top) - final[step])
  let inside = (time ge switching[step]) * (time lt switching[step] + cycle - 0.5n)
  let outside = inside * (distance gt tolerance)
  let last = vecmax(outside*points)
  let settle[step] = 0
  if vecmax(outside) gt 0
    let next = last + 1
    let settle[step] = time[last] - switching[step] + (time[next] - time[last])*(distance[last] - tolerance)/(distance[last] - distance[next])
  end
  let step = step + 1
end

let top_lsb_mv = 1000*lsb
let settling_error_lsb = vecmax(error)
let settling_time_ns = 1e9*vecmax(settle)
let hold_drift_lsb = vecmax(abs(tail))/lsb
echo top_lsb_mv = $&top_lsb_mv
echo settling_error_lsb = $&settling_error_lsb
echo settling_time_ns = $&settling_time_ns
echo hold_drift_lsb = $&hold_drift_lsb

* each switching in the run's log
let step = 0
while step lt steps
  let step_error = error[step]
  let step_settling = 1e9*settle[step]
  let step_drift = tail[step]/lsb
  echo switching $&step error $&step_error LSB settling $&step_settling ns drift $&step_drift LSB
  let step = step + 1
end
.endc
.end
