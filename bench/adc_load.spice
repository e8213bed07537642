* ------------------------------------------------------------------------------
* adc_load.spice   ADC sampling network loading the stage output
* ------------------------------------------------------------------------------

.subckt adc_load vdd vss out p1 p2 p2b vcm

* sampling switch, closed in p2
* Both halves are near threshold at mid-swing on ss_cold, so the gate is wide.
* It gives 250 ohm at 0.54 V (1.0 ns with 4 pF) and 295 ohm at the 0.56 V peak.
xmns  out  p2   s    vss  sg13_lv_nmos  w=200u   l=0.13u  ng=40  m=1
xmps  out  p2b  s    vdd  sg13_lv_pmos  w=200u   l=0.13u  ng=40  m=1

* sampling capacitor, 4.0 pF at typical
xcs   s    vss  cap_cmim  w=51.6u  l=51.6u  m=1

* reset to vcm in p1, 460 ohm on ss_cold
xmnr  s    p1   vcm  vss  sg13_lv_nmos  w=5u     l=0.13u  ng=1   m=1

.ends adc_load
