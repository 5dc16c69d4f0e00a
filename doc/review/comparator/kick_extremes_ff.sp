comparator kickback onto a 9.9 pF top plate at the first step's extremes, ff, 3.6 V, -40 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../../build/netlists/comparator.spice
.temp -40
.param vdd=3.6
.option noinit

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}
Vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 20n 333n)

* top plate at vdd - 0.03 V, at 0.03 V, and at vcm + 1 mV as in the decision bench
Vtop_high_level high_level 0 {vdd - 0.03}
Vtop_low_level low_level 0 0.03
Vtop_mid_level mid_level 0 {vdd/2 + 1m}
Ctop_high top_high 0 9.9p
Rtop_high top_high high_level 1G
Ctop_low top_low 0 9.9p
Rtop_low top_low low_level 1G
Ctop_mid top_mid 0 9.9p
Rtop_mid top_mid mid_level 1G
Ibias_high vdd ibias_high 2.5u
Ibias_low vdd ibias_low 2.5u
Ibias_mid vdd ibias_mid 2.5u
Xhigh vdd vss cm top_high ibias_high clk outp_high outn_high comparator
Xlow vdd vss cm top_low ibias_low clk outp_low outn_low comparator
Xmid vdd vss cm top_mid ibias_mid clk outp_mid outn_mid comparator

.control
tran 0.02n 700n 0 0.1n
* second cycle, rising edge at 343 ns, falling edge at 363 ns
* second cycle: rising edge at 343 ns, falling edge at 363 ns, next rising edge at 676 ns
foreach node top_high top_low top_mid
  meas tran before find v($node) at=342.5n
  meas tran rise_max max v($node) from=342.5n to=362.9n
  meas tran rise_min min v($node) from=342.5n to=362.9n
  meas tran fall_max max v($node) from=362.9n to=675n
  meas tran fall_min min v($node) from=362.9n to=675n
  meas tran after find v($node) at=675n
  let rise_mv = 1000*max(rise_max - before, before - rise_min)
  let fall_mv = 1000*max(fall_max - before, before - fall_min)
  let residual_mv = 1000*(after - before)
  echo $node: excursion $&rise_mv mV while high, $&fall_mv mV after the falling edge, change over the cycle $&residual_mv mV
end
.endc
.end
