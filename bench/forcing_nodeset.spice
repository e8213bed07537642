* ------------------------------------------------------------------------------
* forcing_nodeset.spice   DAC reference start point for operating points
* ------------------------------------------------------------------------------
* Left out of dacref_start.sp, where ngspice would take these node sets as the
* initial state of its uic transient and so hide a start from zero.
* The DAC reference's forcing loop gives Newton more than one basin, and from
* the default start gmin and source stepping can fail, leaving an unsettled
* transient operating point. These node sets start it near its running state;
* the dac benches still check its balance.
.nodeset v(xbias.fx)=0.6 v(xbias.fy)=0.6 v(xbias.fz)=0.55 v(xbias.vgf)=0.7
+ v(xbias.fda)=0.7 v(xbias.fsu)=0
