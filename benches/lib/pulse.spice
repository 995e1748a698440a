* =============================================================================
* pulse.spice  Breakpoints and a charge check for the strike pulse
* =============================================================================

* ngspice places no breakpoint inside an exp source, so steps of a few ns
* integrated the 200 ps pulse as about seven times its charge (1.41 pC for
* 201.8 fC at tt). The corners of this source only set breakpoints through
* the pulse.
vmark   mark   0  pwl(0 0 {strike_at} 0 {strike_at+rise} 1 {strike_at+rise+tfall/4} 1 {strike_at+rise+tfall/2} 1
+                    {strike_at+rise+tfall} 1 {strike_at+rise+2*tfall} 1 {strike_at+rise+4*tfall} 1 {strike_at+rise+8*tfall} 0)
rmark   mark   0  1meg

* A copy of the pulse charges 1 pF on the same time steps, so its final
* voltage gives the charge that each run delivered. Its amplitude carries
* the sum of the deck's selection weights (selected), which must be exactly
* one source on.
icheck  0      check  dc 0  exp(0 {peak*selected} {strike_at} {rise} {strike_at} {tfall})
ccheck  check  0      1p
rcheck  check  0      1t
