* ------------------------------------------------------------------------------
* jesca_stage.spice   JESCA gain stage hierarchy
* ------------------------------------------------------------------------------
* Leaf cells come from their xschem netlists; only this level is hand-written.
* The op-amp output feeds the trim logic through a kit AND gate enabled by trim,
* so the gate has no static path while out rests at analog levels.

.subckt jesca_stage vdd vss vin vref vcm clk fast trim code5 code4 code3 code2
+ code1 code0 half1 half0 out cmp p1 p2 p2b

* ---------------------------------------------------------------- blocks
xbias  vdd vss fast vbp vbn vcp vcn idac                     jesca_bias
xdac   vdd vss code5 code4 code3 code2 code1 code0 half1 half0
+      idac trimp trimn                                       jesca_trimdac
xopamp vdd vss vcm x out trimp trimn vbp vbn vcp vcn          jesca_opamp
xcap   vdd vss vin vref vcm x out p1 p1b p1e p1eb p2 p2b tr trb jesca_capnet
xclk   vdd vss clk trim p1 p1b p1e p1eb p2 p2b tr trb         jesca_clkgen
xcmp   cmp out trim vdd vss                                   sg13g2_and2_1

* ---------------------------------------------------------------- wire loads
* bias lines and phases run across the block; out runs to the ADC
xw1 vbn  vss cparasitic c=15f
xw2 vbp  vss cparasitic c=15f
xw3 vcn  vss cparasitic c=15f
xw4 vcp  vss cparasitic c=15f
xw5 out  vss cparasitic c=40f
xw6 x    vss cparasitic c=10f
xw7 p2   vss cparasitic c=20f
xw8 p2b  vss cparasitic c=20f
.ends jesca_stage
