comparator outputs during a 1 mV decision, and the operating point before the first clock, ss, 3.0 V, 125 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../../build/netlists/comparator.spice
.temp 125
.param vdd=3.0
.option noinit

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 2.5u
Vcm cm 0 {vdd/2}
Vhalf half 0 pwl(0 -0.5m 130n -0.5m 130.2n 0.5m 450n 0.5m 450.2n -0.5m)
Eplus inp cm half 0 1
Eminus inn cm half 0 -1
Vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 20n 320n)
Xdut vdd vss inp inn ibias clk outp outn comparator
Cload_p outp 0 10f
Cload_n outn 0 10f

.control
op
let idd_op_ua = -1e6*i(Vdd)
let outp_op = v(outp)
let outn_op = v(outn)
echo operating point: idd $&idd_op_ua uA, outp $&outp_op V, outn $&outn_op V
tran 0.02n 700n 0 0.1n
meas tran idd_first avg i(Vdd) from=1n to=9n
let idd_first_ua = -1e6*idd_first
echo before the first clock: idd $&idd_first_ua uA
* each output must cross vdd/2 once per flipping decision, and the latch node that ends
* high shows how far both fell together before regeneration
let half = 1.5
meas tran latch_n_dip_plus min v(xdut.latch_n) from=329n to=350n
meas tran latch_p_dip_minus min v(xdut.latch_p) from=649n to=670n
let t = time
let n = length(t) - 1
let inside_plus = (t ge 329n) * (t le 350n)
let inside_minus = (t ge 649n) * (t le 670n)
let above_p = v(outp) gt half
let above_n = v(outn) gt half
let both_high = above_p * above_n
let both_low = (1 - above_p) * (1 - above_n)
let count_p_plus = n*mean(inside_plus[1,length(t)-1] * abs(above_p[1,length(t)-1] - above_p[0,length(t)-2]))
let count_n_plus = n*mean(inside_plus[1,length(t)-1] * abs(above_n[1,length(t)-1] - above_n[0,length(t)-2]))
let count_p_minus = n*mean(inside_minus[1,length(t)-1] * abs(above_p[1,length(t)-1] - above_p[0,length(t)-2]))
let count_n_minus = n*mean(inside_minus[1,length(t)-1] * abs(above_n[1,length(t)-1] - above_n[0,length(t)-2]))
let both_high_ns = 1e9*n*mean((inside_plus + inside_minus)[1,length(t)-1] * both_high[1,length(t)-1] * (t[1,length(t)-1] - t[0,length(t)-2]))
let both_low_ns = 1e9*n*mean((inside_plus + inside_minus)[1,length(t)-1] * both_low[1,length(t)-1] * (t[1,length(t)-1] - t[0,length(t)-2]))
echo crossings at +1 mV: outp $&count_p_plus, outn $&count_n_plus, at -1 mV: outp $&count_p_minus, outn $&count_n_minus
echo time with both outputs above vdd/2: $&both_high_ns ns, both below: $&both_low_ns ns
.endc
.end
