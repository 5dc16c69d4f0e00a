CDAC top-plate settling and charge over seven conversions of 333 ns cycles
* The top plate must lie within 0.1 LSB of its final value 100 ns before each clock edge, so
* that the comparator's preamplifier has come back from the step. The clock comes 280 ns after
* each switching, as Design of the block, section Converter, gives the DAC, so we read the plate
* 180 ns after it. The final value of each word comes from a second transient that holds every
* word for 1 us. The lines of each conversion give seacdac settling what it needs to check the
* charge on the top plate.

* reltol=2e-4, because at the default of 1e-3 the solver alone moves the floating top plate by
* about 0.1 LSB after a large step, and at 1e-4 the transient at ff crawled for over 10 minutes
* when the widest switches grew from 215 um to 215.04 um. Gear integration, because the
* trapezoidal rule stalled at the first trial at vin = 0.3337 vdd at tt.
.option noinit reltol=2e-4 method=gear
.param cycle = 333n
.param track = 300n
.param gap = 5n
.param skew = 1n
.param input_lsb = {vdd/1024}
.param length = {track + gap + 11*cycle}
.func at(n, k) {n*length + track + gap + k*cycle}
.csparam period = {cycle}
.csparam start = {track + gap + 0.5n}
.csparam conversion = {length}
.csparam stop = {7*length}
.csparam sampling = {track - 0.5n}
.csparam reference = 6

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}

* vin and vrefp come through 50 ohm each, as from an input driver and a reference buffer
Vreference reference 0 {vdd}
Rreference reference vrefp 50
Rinput source vin 50

* sample falls gap before sample_d, and both rise together at the start of a conversion
Vsample sample 0 pwl(0 {vdd}
+ {at(0,0)-gap} {vdd} {at(0,0)-gap+1n} 0 {1*length} 0 {1*length+1n} {vdd}
+ {at(1,0)-gap} {vdd} {at(1,0)-gap+1n} 0 {2*length} 0 {2*length+1n} {vdd}
+ {at(2,0)-gap} {vdd} {at(2,0)-gap+1n} 0 {3*length} 0 {3*length+1n} {vdd}
+ {at(3,0)-gap} {vdd} {at(3,0)-gap+1n} 0 {4*length} 0 {4*length+1n} {vdd}
+ {at(4,0)-gap} {vdd} {at(4,0)-gap+1n} 0 {5*length} 0 {5*length+1n} {vdd}
+ {at(5,0)-gap} {vdd} {at(5,0)-gap+1n} 0 {6*length} 0 {6*length+1n} {vdd}
+ {at(6,0)-gap} {vdd} {at(6,0)-gap+1n} 0)
Vsample_d sample_d 0 pwl(0 {vdd}
+ {at(0,0)} {vdd} {at(0,0)+1n} 0 {1*length} 0 {1*length+1n} {vdd}
+ {at(1,0)} {vdd} {at(1,0)+1n} 0 {2*length} 0 {2*length+1n} {vdd}
+ {at(2,0)} {vdd} {at(2,0)+1n} 0 {3*length} 0 {3*length+1n} {vdd}
+ {at(3,0)} {vdd} {at(3,0)+1n} 0 {4*length} 0 {4*length+1n} {vdd}
+ {at(4,0)} {vdd} {at(4,0)+1n} 0 {5*length} 0 {5*length+1n} {vdd}
+ {at(5,0)} {vdd} {at(5,0)+1n} 0 {6*length} 0 {6*length+1n} {vdd}
+ {at(6,0)} {vdd} {at(6,0)+1n} 0)

* vin and the word change 10 ns into each tracking phase
Vinput source 0 pwl(0 {0.3*input_lsb}
+ {2*length+10n} {0.3*input_lsb} {2*length+11n} {1026.7*input_lsb}
+ {4*length+10n} {1026.7*input_lsb} {4*length+11n} {341.7*input_lsb}
+ {6*length+10n} {341.7*input_lsb} {6*length+11n} {512.3*input_lsb})

* The edges of switching k of conversion n start at at(n, k), in the search order 512, 256,
* 128, 64, 32, 16, 16r, 8, 4, 2, 1. Switching 0 is the first trial, with only the 512 up. Each
* later one raises the next capacitor and lowers the one before when the search dropped it.
* Where one capacitor falls and another rises, the earlier edge starts skew before at(n, k):
* the rising one in the conversions marked ahead, the falling one in those marked behind.
*
* | conversion | vin         | edges   | kept, from the 512 to the 2  | sum up at the end |
* | 0          | 0.3 LSB     | ahead   | none                         | 1                 |
* | 1          | 0.3 LSB     | behind  | none                         | 1                 |
* | 2          | 1026.7 LSB  | ahead   | all but the 8 and the 4      | 1027              |
* | 3          | 1026.7 LSB  | behind  | all but the 8 and the 4      | 1027              |
* | 4          | 341.7 LSB   | ahead   | 256 64 16 4                  | 341               |
* | 5          | 341.7 LSB   | behind  | 256 64 16 4                  | 341               |
* | 6          | 512.3 LSB   | at once | 512                          | 513               |
*
* The 1 is up at the end of every conversion, so each ends within 1 LSB of vcm. One LSB of
* input is vrefp/1024. Conversion 6 is the reference, whose first trial lies 0.3 LSB below vcm.

* b[10], the 512
Vb10 b[10] 0 pwl(0 {vdd}
+ {at(0,1)} {vdd} {at(0,1)+1n} 0
+ {1*length+10n} 0 {1*length+11n} {vdd} {at(1,1)-skew} {vdd} {at(1,1)-skew+1n} 0
+ {2*length+10n} 0 {2*length+11n} {vdd}
+ {at(4,1)} {vdd} {at(4,1)+1n} 0
+ {5*length+10n} 0 {5*length+11n} {vdd} {at(5,1)-skew} {vdd} {at(5,1)-skew+1n} 0
+ {6*length+10n} 0 {6*length+11n} {vdd})

* b[9], the 256
Vb9 b[9] 0 pwl(0 0
+ {at(0,1)-skew} 0 {at(0,1)-skew+1n} {vdd} {at(0,2)} {vdd} {at(0,2)+1n} 0
+ {at(1,1)} 0 {at(1,1)+1n} {vdd} {at(1,2)-skew} {vdd} {at(1,2)-skew+1n} 0
+ {at(2,1)} 0 {at(2,1)+1n} {vdd}
+ {3*length+10n} {vdd} {3*length+11n} 0 {at(3,1)} 0 {at(3,1)+1n} {vdd}
+ {4*length+10n} {vdd} {4*length+11n} 0 {at(4,1)-skew} 0 {at(4,1)-skew+1n} {vdd}
+ {5*length+10n} {vdd} {5*length+11n} 0 {at(5,1)} 0 {at(5,1)+1n} {vdd}
+ {6*length+10n} {vdd} {6*length+11n} 0 {at(6,1)} 0 {at(6,1)+1n} {vdd} {at(6,2)} {vdd} {at(6,2)+1n} 0)

* b[8], the 128
Vb8 b[8] 0 pwl(0 0
+ {at(0,2)-skew} 0 {at(0,2)-skew+1n} {vdd} {at(0,3)} {vdd} {at(0,3)+1n} 0
+ {at(1,2)} 0 {at(1,2)+1n} {vdd} {at(1,3)-skew} {vdd} {at(1,3)-skew+1n} 0
+ {at(2,2)} 0 {at(2,2)+1n} {vdd}
+ {3*length+10n} {vdd} {3*length+11n} 0 {at(3,2)} 0 {at(3,2)+1n} {vdd}
+ {4*length+10n} {vdd} {4*length+11n} 0 {at(4,2)} 0 {at(4,2)+1n} {vdd} {at(4,3)} {vdd} {at(4,3)+1n} 0
+ {at(5,2)} 0 {at(5,2)+1n} {vdd} {at(5,3)-skew} {vdd} {at(5,3)-skew+1n} 0
+ {at(6,2)} 0 {at(6,2)+1n} {vdd} {at(6,3)} {vdd} {at(6,3)+1n} 0)

* b[7], the 64
Vb7 b[7] 0 pwl(0 0
+ {at(0,3)-skew} 0 {at(0,3)-skew+1n} {vdd} {at(0,4)} {vdd} {at(0,4)+1n} 0
+ {at(1,3)} 0 {at(1,3)+1n} {vdd} {at(1,4)-skew} {vdd} {at(1,4)-skew+1n} 0
+ {at(2,3)} 0 {at(2,3)+1n} {vdd}
+ {3*length+10n} {vdd} {3*length+11n} 0 {at(3,3)} 0 {at(3,3)+1n} {vdd}
+ {4*length+10n} {vdd} {4*length+11n} 0 {at(4,3)-skew} 0 {at(4,3)-skew+1n} {vdd}
+ {5*length+10n} {vdd} {5*length+11n} 0 {at(5,3)} 0 {at(5,3)+1n} {vdd}
+ {6*length+10n} {vdd} {6*length+11n} 0 {at(6,3)} 0 {at(6,3)+1n} {vdd} {at(6,4)} {vdd} {at(6,4)+1n} 0)

* b[6], the 32
Vb6 b[6] 0 pwl(0 0
+ {at(0,4)-skew} 0 {at(0,4)-skew+1n} {vdd} {at(0,5)} {vdd} {at(0,5)+1n} 0
+ {at(1,4)} 0 {at(1,4)+1n} {vdd} {at(1,5)-skew} {vdd} {at(1,5)-skew+1n} 0
+ {at(2,4)} 0 {at(2,4)+1n} {vdd}
+ {3*length+10n} {vdd} {3*length+11n} 0 {at(3,4)} 0 {at(3,4)+1n} {vdd}
+ {4*length+10n} {vdd} {4*length+11n} 0 {at(4,4)} 0 {at(4,4)+1n} {vdd} {at(4,5)} {vdd} {at(4,5)+1n} 0
+ {at(5,4)} 0 {at(5,4)+1n} {vdd} {at(5,5)-skew} {vdd} {at(5,5)-skew+1n} 0
+ {at(6,4)} 0 {at(6,4)+1n} {vdd} {at(6,5)} {vdd} {at(6,5)+1n} 0)

* b[4], the 16
Vb4 b[4] 0 pwl(0 0
+ {at(0,5)-skew} 0 {at(0,5)-skew+1n} {vdd} {at(0,6)} {vdd} {at(0,6)+1n} 0
+ {at(1,5)} 0 {at(1,5)+1n} {vdd} {at(1,6)-skew} {vdd} {at(1,6)-skew+1n} 0
+ {at(2,5)} 0 {at(2,5)+1n} {vdd}
+ {3*length+10n} {vdd} {3*length+11n} 0 {at(3,5)} 0 {at(3,5)+1n} {vdd}
+ {4*length+10n} {vdd} {4*length+11n} 0 {at(4,5)-skew} 0 {at(4,5)-skew+1n} {vdd}
+ {5*length+10n} {vdd} {5*length+11n} 0 {at(5,5)} 0 {at(5,5)+1n} {vdd}
+ {6*length+10n} {vdd} {6*length+11n} 0 {at(6,5)} 0 {at(6,5)+1n} {vdd} {at(6,6)} {vdd} {at(6,6)+1n} 0)

* b[5], the 16r
Vb5 b[5] 0 pwl(0 0
+ {at(0,6)-skew} 0 {at(0,6)-skew+1n} {vdd} {at(0,7)} {vdd} {at(0,7)+1n} 0
+ {at(1,6)} 0 {at(1,6)+1n} {vdd} {at(1,7)-skew} {vdd} {at(1,7)-skew+1n} 0
+ {at(2,6)} 0 {at(2,6)+1n} {vdd}
+ {3*length+10n} {vdd} {3*length+11n} 0 {at(3,6)} 0 {at(3,6)+1n} {vdd}
+ {4*length+10n} {vdd} {4*length+11n} 0 {at(4,6)} 0 {at(4,6)+1n} {vdd} {at(4,7)} {vdd} {at(4,7)+1n} 0
+ {at(5,6)} 0 {at(5,6)+1n} {vdd} {at(5,7)-skew} {vdd} {at(5,7)-skew+1n} 0
+ {at(6,6)} 0 {at(6,6)+1n} {vdd} {at(6,7)} {vdd} {at(6,7)+1n} 0)

* b[3], the 8
Vb3 b[3] 0 pwl(0 0
+ {at(0,7)-skew} 0 {at(0,7)-skew+1n} {vdd} {at(0,8)} {vdd} {at(0,8)+1n} 0
+ {at(1,7)} 0 {at(1,7)+1n} {vdd} {at(1,8)-skew} {vdd} {at(1,8)-skew+1n} 0
+ {at(2,7)} 0 {at(2,7)+1n} {vdd} {at(2,8)} {vdd} {at(2,8)+1n} 0
+ {at(3,7)} 0 {at(3,7)+1n} {vdd} {at(3,8)-skew} {vdd} {at(3,8)-skew+1n} 0
+ {at(4,7)-skew} 0 {at(4,7)-skew+1n} {vdd} {at(4,8)} {vdd} {at(4,8)+1n} 0
+ {at(5,7)} 0 {at(5,7)+1n} {vdd} {at(5,8)-skew} {vdd} {at(5,8)-skew+1n} 0
+ {at(6,7)} 0 {at(6,7)+1n} {vdd} {at(6,8)} {vdd} {at(6,8)+1n} 0)

* b[2], the 4
Vb2 b[2] 0 pwl(0 0
+ {at(0,8)-skew} 0 {at(0,8)-skew+1n} {vdd} {at(0,9)} {vdd} {at(0,9)+1n} 0
+ {at(1,8)} 0 {at(1,8)+1n} {vdd} {at(1,9)-skew} {vdd} {at(1,9)-skew+1n} 0
+ {at(2,8)-skew} 0 {at(2,8)-skew+1n} {vdd} {at(2,9)} {vdd} {at(2,9)+1n} 0
+ {at(3,8)} 0 {at(3,8)+1n} {vdd} {at(3,9)-skew} {vdd} {at(3,9)-skew+1n} 0
+ {at(4,8)-skew} 0 {at(4,8)-skew+1n} {vdd}
+ {5*length+10n} {vdd} {5*length+11n} 0 {at(5,8)} 0 {at(5,8)+1n} {vdd}
+ {6*length+10n} {vdd} {6*length+11n} 0 {at(6,8)} 0 {at(6,8)+1n} {vdd} {at(6,9)} {vdd} {at(6,9)+1n} 0)

* b[1], the 2
Vb1 b[1] 0 pwl(0 0
+ {at(0,9)-skew} 0 {at(0,9)-skew+1n} {vdd} {at(0,10)} {vdd} {at(0,10)+1n} 0
+ {at(1,9)} 0 {at(1,9)+1n} {vdd} {at(1,10)-skew} {vdd} {at(1,10)-skew+1n} 0
+ {at(2,9)-skew} 0 {at(2,9)-skew+1n} {vdd}
+ {3*length+10n} {vdd} {3*length+11n} 0 {at(3,9)} 0 {at(3,9)+1n} {vdd}
+ {4*length+10n} {vdd} {4*length+11n} 0 {at(4,9)} 0 {at(4,9)+1n} {vdd} {at(4,10)} {vdd} {at(4,10)+1n} 0
+ {at(5,9)} 0 {at(5,9)+1n} {vdd} {at(5,10)-skew} {vdd} {at(5,10)-skew+1n} 0
+ {at(6,9)} 0 {at(6,9)+1n} {vdd} {at(6,10)} {vdd} {at(6,10)+1n} 0)

* b[0], the 1
Vb0 b[0] 0 pwl(0 0
+ {at(0,10)-skew} 0 {at(0,10)-skew+1n} {vdd}
+ {1*length+10n} {vdd} {1*length+11n} 0 {at(1,10)} 0 {at(1,10)+1n} {vdd}
+ {2*length+10n} {vdd} {2*length+11n} 0 {at(2,10)} 0 {at(2,10)+1n} {vdd}
+ {3*length+10n} {vdd} {3*length+11n} 0 {at(3,10)} 0 {at(3,10)+1n} {vdd}
+ {4*length+10n} {vdd} {4*length+11n} 0 {at(4,10)-skew} 0 {at(4,10)-skew+1n} {vdd}
+ {5*length+10n} {vdd} {5*length+11n} 0 {at(5,10)} 0 {at(5,10)+1n} {vdd}
+ {6*length+10n} {vdd} {6*length+11n} 0 {at(6,10)} 0 {at(6,10)+1n} {vdd})

Xdut vdd vss vin vrefp vcm sample sample_d b[10] b[9] b[8] b[7] b[6] b[5] b[4] b[3] b[2] b[1] b[0] top cdac

.control
let hold = 1u
let clock = 280n
let check = clock - 100n
let count = 7
let steps = 77
let switching = vector(77)
let wanted = vector(154)
let values = vector(154)
let early = vector(77)
let late = vector(77)
let tail = vector(77)
let final = vector(77)
let error = vector(77)
let settle = vector(77)
let word = vector(77)
let lowest = vector(77)
let highest = vector(77)
let input = vector(7)
let positive = vector(7)
let low = vector(7)
let high = vector(7)
let moments = vector(168)
let charge_input = vector(168)
let charge_reference = vector(168)
let charge_supply = vector(168)
let switching_reference = vector(77)
let kick = vector(7)
let drawn_reference = vector(7)
let drawn_supply = vector(7)

* declared here, in the constant plot, so that they outlive each transient's plot
let cycle = period
let end = 0
let at = 0
let index = 0
let after = 0
let point = 0
let step = 0
let n = 0
let last = 0
let next = 0
let half = 0
let middle = 0
let lsb = 0
let tolerance = 0
let inside = 0
let outside = 0
let distance = 0
let step_error = 0
let step_settling = 0
let step_drift = 0
let step_word = 0
let step_low = 0
let step_high = 0
let conversion_input = 0
let conversion_vrefp = 0
let conversion_word = 0
let conversion_end = 0
let conversion_low = 0
let conversion_high = 0
let conversion_kick = 0
let conversion_reference = 0
let conversion_supply = 0
let step_reference = 0
let first = 0

* conversions at the cycle of the converter
* A step of at most 2 ns, with which a tail of 20 ns still reads about 2 % low at the check.
let end = stop
tran 0.1n $&end 0 2n
if time[length(time) - 1] lt end
  echo Error: the transient at the cycle of the converter stopped early
  quit 1
end
set cycles = $curplot
let half = v(vdd)[0]/2
let middle = v(vcm)[0]

* Each switching is at the middle of its last edge. The plate is read at the check and at the
* end of the cycle, 0.5 ns before the earliest edge of the next switching can start.
let step = 0
while step lt steps
  let n = floor(step/11)
  let switching[step] = n*conversion + start + (step - 11*n)*cycle
  let wanted[step] = switching[step] + check
  let wanted[step + steps] = switching[step] + cycle - 2n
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
let early = values[0,76]
let late = values[77,153]

* the word at the end of each cycle, read back from the bit sources, b[10] as 1024
let step = 0
while step lt steps
  let at = wanted[step + steps]
  let index = floor(mean(time lt at)*length(time) + 0.5) - 1
  let word[step] = 1024*("b[10]"[index] gt half) + 512*("b[9]"[index] gt half) + 256*("b[8]"[index] gt half)
  let word[step] = word[step] + 128*("b[7]"[index] gt half) + 64*("b[6]"[index] gt half) + 32*("b[5]"[index] gt half)
  let word[step] = word[step] + 16*("b[4]"[index] gt half) + 8*("b[3]"[index] gt half) + 4*("b[2]"[index] gt half)
  let word[step] = word[step] + 2*("b[1]"[index] gt half) + ("b[0]"[index] gt half)
  let step = step + 1
end

* lowest and highest top plate over each switching, and over each conversion from the fall of sample
let step = 0
while step lt steps
  let inside = (time ge switching[step] - 1.5n) * (time lt switching[step] + cycle - 2n)
  let lowest[step] = vecmin(v(top) + 1e3*(1 - inside))
  let highest[step] = vecmax(v(top) - 1e3*(1 - inside))
  let step = step + 1
end
let n = 0
while n lt count
  let at = n*conversion + sampling
  let index = floor(mean(time lt at)*length(time) + 0.5) - 1
  let input[n] = v(vin)[index]
  let positive[n] = v(vrefp)[index]
  let inside = (time ge at - 0.5n) * (time lt (n + 1)*conversion)
  let low[n] = vecmin(v(top) + 1e3*(1 - inside))
  let high[n] = vecmax(v(top) - 1e3*(1 - inside))
  let n = n + 1
end

* Charge that vin, vrefp and vdd deliver, from the integrals of their sources' currents at
* the start and end of each switching, at the first clock of each conversion, and at the end
* of each conversion, 0.5 ns before the next one's tracking edges.
let delivered_input = integ(-i(Vinput))
let delivered_reference = integ(-i(Vreference))
let delivered_supply = integ(-i(Vdd))
let step = 0
while step lt steps
  let moments[step] = switching[step] - 1.5n
  let moments[step + steps] = switching[step] + cycle - 2n
  let step = step + 1
end
let n = 0
while n lt count
  let moments[154 + n] = switching[11*n] + clock
  let moments[161 + n] = (n + 1)*conversion - 0.5n
  let n = n + 1
end
let point = 0
while point lt 168
  let at = moments[point]
  let index = floor(mean(time lt at)*length(time) + 0.5) - 1
  let after = index + 1
  let charge_input[point] = delivered_input[index] + (delivered_input[after] - delivered_input[index])*(at - time[index])/(time[after] - time[index])
  let charge_reference[point] = delivered_reference[index] + (delivered_reference[after] - delivered_reference[index])*(at - time[index])/(time[after] - time[index])
  let charge_supply[point] = delivered_supply[index] + (delivered_supply[after] - delivered_supply[index])*(at - time[index])/(time[after] - time[index])
  let point = point + 1
end
let switching_reference = charge_reference[77,153] - charge_reference[0,76]
let n = 0
while n lt count
  let first = 11*n
  let kick[n] = charge_input[154 + n] - charge_input[first]
  let drawn_reference[n] = charge_reference[161 + n]
  let drawn_supply[n] = charge_supply[161 + n]
  if n gt 0
    let drawn_reference[n] = drawn_reference[n] - charge_reference[160 + n]
    let drawn_supply[n] = drawn_supply[n] - charge_supply[160 + n]
  end
  let n = n + 1
end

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
  let wanted[step] = at + cycle - 2n
  let wanted[step + steps] = at + hold - 2n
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
let tail = values[77,153] - values[0,76]

* one LSB of the input on the top plate, from the first trials of conversions 0 and 2
let lsb = (values[77] - values[99])/((input[2] - input[0])*1024/positive[0])
if lsb lt v(vdd)[0]/2048
  echo Error: the first trials at vin = 0.3 LSB and vin = 1023.7 LSB lie less than half of vdd apart
  quit 1
end
let tolerance = 0.1*lsb
destroy $curplot

* Each final value is the plate at the end of its cycle plus the tail that the long hold
* adds. Both parts are differences within one transient, so the charge that the solver
* loses differently in the two transients does not enter.
setplot $cycles
let final = late + tail
let error = abs(early - final)/lsb

* settling time, from the last time point outside the band to the crossing after it
let points = vector(length(time))
let step = 0
while step lt steps
  let distance = abs(v(top) - final[step])
  let inside = (time ge switching[step]) * (time lt switching[step] + cycle - 2n)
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
  let step_word = word[step]
  let step_low = lowest[step]
  let step_high = highest[step]
  let step_reference = 1e12*switching_reference[step]
  echo switching $&step error $&step_error LSB settling $&step_settling ns drift $&step_drift LSB word $&step_word low $&step_low V high $&step_high V vrefp $&step_reference pC
  let step = step + 1
end

* Each conversion for seacdac settling. The levels near vcm are given in mV from vcm, because
* echo prints six digits, which in V would round them to 0.003 LSB.
let n = 0
while n lt count
  let last = 11*n + 10
  let conversion_input = input[n]
  let conversion_vrefp = positive[n]
  let conversion_word = word[last]
  let conversion_end = 1000*(final[last] - middle)
  let conversion_low = low[n]
  let conversion_high = high[n]
  let conversion_kick = 1e12*kick[n]
  let conversion_reference = 1e12*drawn_reference[n]
  let conversion_supply = 1e12*drawn_supply[n]
  echo conversion $&n input $&conversion_input V vrefp $&conversion_vrefp V word $&conversion_word end $&conversion_end mV from vcm low $&conversion_low V high $&conversion_high V charge vin $&conversion_kick pC vrefp $&conversion_reference pC vdd $&conversion_supply pC
  let n = n + 1
end
let last = 11*reference
let conversion_word = word[last]
let conversion_end = 1000*(final[last] - middle)
echo reference conversion $&reference first trial word $&conversion_word level $&conversion_end mV from vcm
.endc
.end
