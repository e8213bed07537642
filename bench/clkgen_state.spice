* ------------------------------------------------------------------------------
* clkgen_state.spice   node sets of the clock generator's static states
* ------------------------------------------------------------------------------
* The including deck sets samplelevel, amplifylevel and trimlevel (0 or vdd)
* for the state at time zero, and freelevel as vdd - trimlevel.

.nodeset v(p1)={samplelevel} v(p1b)={vdd-samplelevel} v(p1e)={samplelevel}
+ v(p1eb)={vdd-samplelevel} v(p2)={amplifylevel} v(p2b)={vdd-amplifylevel}
+ v(tr)={trimlevel} v(trb)={freelevel}
+ v(xclk.a1)={samplelevel} v(xclk.a2)={vdd-samplelevel} v(xclk.a3)={samplelevel}
+ v(xclk.e1)={vdd-samplelevel} v(xclk.r1)={vdd-samplelevel}
+ v(xclk.t_p1)={samplelevel} v(xclk.u_p1)={vdd-samplelevel}
+ v(xclk.t_p1b)={vdd-samplelevel} v(xclk.u_p1b)={samplelevel}
+ v(xclk.t_p1e)={samplelevel} v(xclk.u_p1e)={vdd-samplelevel}
+ v(xclk.t_p1eb)={vdd-samplelevel} v(xclk.u_p1eb)={samplelevel}
+ v(xclk.b1)={amplifylevel} v(xclk.b2)={vdd-amplifylevel} v(xclk.b3)={amplifylevel}
+ v(xclk.r2)={vdd-amplifylevel} v(xclk.t_p2)={amplifylevel} v(xclk.u_p2)={vdd-amplifylevel}
+ v(xclk.t_p2b)={vdd-amplifylevel} v(xclk.u_p2b)={amplifylevel}
+ v(xclk.q)={trimlevel} v(xclk.m1)={trimlevel} v(xclk.mfb)={trimlevel}
+ v(xclk.m2)={freelevel} v(xclk.s1)={freelevel} v(xclk.sfb)={freelevel}
+ v(xclk.hold)={trimlevel} v(xclk.holdb)={freelevel} v(xclk.trimb)={freelevel}
