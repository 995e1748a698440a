* =============================================================================
* ref.spice  Beta-multiplier current reference with start-up
* =============================================================================

.subckt ref vdd vss ibias_n ibias_p

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------
* The loop sets about 1.1 uA (I) from nVt ln(8) across the resistor, so it is
* PTAT. The mirror pfets are 10/4 fingers carrying I/2 each, because longer
* pfets fall into bins with about five times the output conductance.

* pmos mirror
xpdiode1         pgate       pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58  $ I/2 each
xpdiode2         pgate       pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58
xpcore1          ngate       pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58  $ 1:1 with the diode
xpcore2          ngate       pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58

* nmos pair, ratio 8
xndiode          ngate       ngate     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58  $ weak inversion at I
xnwide1          wide        ngate     rtop        vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58  $ eight copies of the diode
xnwide2          wide        ngate     rtop        vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xnwide3          wide        ngate     rtop        vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xnwide4          wide        ngate     rtop        vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xnwide5          wide        ngate     rtop        vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xnwide6          wide        ngate     rtop        vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xnwide7          wide        ngate     rtop        vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xnwide8          wide        ngate     rtop        vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58

* The nfet in weak inversion shifts its threshold by several mV per volt of
* drain even at long L, which alone gave 5 %/V. The wide side is cascoded so
* that its drain no longer follows vdd.
xncascode1       pgate       ncascode  wide        vss  sky130_fd_pr__nfet_01v8  w=10    l=2   ad=2.9     as=2.9     pd=20.58  ps=20.58  $ low V_GS keeps 0.16 V on the pair at ss_cold
xncascode2       pgate       ncascode  wide        vss  sky130_fd_pr__nfet_01v8  w=10    l=2   ad=2.9     as=2.9     pd=20.58  ps=20.58

* reference resistor, rbot is vss
xrref1    rtop    rtap1   vss  sky130_fd_pr__res_high_po  w=1     l=55  $ about 73 kohm in all, sets I
xrref2    rtap1   rtap2   vss  sky130_fd_pr__res_high_po  w=1     l=55
xrref3    rtap2   rtap3   vss  sky130_fd_pr__res_high_po  w=1     l=55
xrref4    rtap3   vss     vss  sky130_fd_pr__res_high_po  w=1     l=55

* cascode bias
xpcascode        ncascode    pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58  $ I/2
xncascode_diode  ncascode    ncascode  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=8   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ narrow, so 0.2 to 0.3 V above ngate

* Without these gates a strike of 201.8 fC pulls ncascode down by 0.6 V,
* which cuts off every cascode and switches the reference off until the
* start-up brings it back. Four 10/10 gates in inversion (about 3.3 pF) hold
* the swing to about 60 mV. Their diffusions sit on vss, so ncascode gains
* no junction. The branch's I/2 also charges them at power-up, which makes
* the reference take 5 us to 13 us to start over the corners.
xncascode_cap1   vss         ncascode  vss         vss  sky130_fd_pr__nfet_01v8  w=10    l=10  ad=2.9     as=2.9     pd=20.58  ps=20.58
xncascode_cap2   vss         ncascode  vss         vss  sky130_fd_pr__nfet_01v8  w=10    l=10  ad=2.9     as=2.9     pd=20.58  ps=20.58
xncascode_cap3   vss         ncascode  vss         vss  sky130_fd_pr__nfet_01v8  w=10    l=10  ad=2.9     as=2.9     pd=20.58  ps=20.58
xncascode_cap4   vss         ncascode  vss         vss  sky130_fd_pr__nfet_01v8  w=10    l=10  ad=2.9     as=2.9     pd=20.58  ps=20.58

* -----------------------------------------------------------------------------
* Temperature compensation
* -----------------------------------------------------------------------------
* The ctat diode gets I and loses V_GS/R to its resistor, so it carries
* I - V_GS/R. The total node takes 2.5 I and gives up two copies of that,
* leaving 0.5 I + 2 V_GS/R, a PTAT part plus a CTAT part. The resistor length
* trims the balance. res_high_po rises by about 9 % from -40 C to 125 C in
* these models, which the balance already includes.

* ctat branch
xpctat1          ctat        pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58  $ I in all
xpctat2          ctat        pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58
xctat_diode      ctat        ctat      vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58  $ same finger as the core diode

* ctat resistor
xrctat1   ctat    ctap1   vss  sky130_fd_pr__res_high_po  w=0.35  l=60  $ about 1 Mohm in all, takes half of I at 27 C
xrctat2   ctap1   ctap2   vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat3   ctap2   ctap3   vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat4   ctap3   ctap4   vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat5   ctap4   ctap5   vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat6   ctap5   ctap6   vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat7   ctap6   ctap7   vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat8   ctap7   ctap8   vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat9   ctap8   ctap9   vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat10  ctap9   ctap10  vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat11  ctap10  ctap11  vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat12  ctap11  ctap12  vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat13  ctap12  ctap13  vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat14  ctap13  ctap14  vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat15  ctap14  ctap15  vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrctat16  ctap15  vss     vss  sky130_fd_pr__res_high_po  w=0.35  l=60

* total node
xptotal1         total       pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58  $ 2.5 I in all
xptotal2         total       pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58
xptotal3         total       pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58
xptotal4         total       pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58
xptotal5         total       pgate     vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58
xnsubtract1      total       ctat      vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58  $ two copies of the ctat diode
xnsubtract2      total       ctat      vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xtotal_diode     total       total     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58  $ about 1.67 uA, one sixth of the output

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

* pmos gate for ibias_n
xpout_sink       pout_drain  total     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58  $ copy of the total diode
xpout_cascode    pout        ncascode  pout_drain  vss  sky130_fd_pr__nfet_01v8  w=10    l=2   ad=2.9     as=2.9     pd=20.58  ps=20.58  $ pout follows vdd
xpout_diode      pout        pout      vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58

* source into ibias_n
xsource1         ibias_n     pout      vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58  $ six copies of the diode
xsource2         ibias_n     pout      vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58
xsource3         ibias_n     pout      vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58
xsource4         ibias_n     pout      vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58
xsource5         ibias_n     pout      vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58
xsource6         ibias_n     pout      vdd         vdd  sky130_fd_pr__pfet_01v8  w=10    l=4   ad=2.9     as=2.9     pd=20.58  ps=20.58

* sink from ibias_p
xsink1           sink_drain  total     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58  $ six copies of the total diode
xsink2           sink_drain  total     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xsink3           sink_drain  total     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xsink4           sink_drain  total     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xsink5           sink_drain  total     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xsink6           sink_drain  total     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xsink_cascode1   ibias_p     ncascode  sink_drain  vss  sky130_fd_pr__nfet_01v8  w=10    l=2   ad=2.9     as=2.9     pd=20.58  ps=20.58  $ ibias_p sits 0.44 V up at ss_cold
xsink_cascode2   ibias_p     ncascode  sink_drain  vss  sky130_fd_pr__nfet_01v8  w=10    l=2   ad=2.9     as=2.9     pd=20.58  ps=20.58

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* While ngate is low the sense node is pulled up and xstart drags pgate to
* vss, which turns the whole mirror on. Once the diode conducts, the sense
* pair holds the node at vss and only the pull-up current (0.1 to 0.4 uA) is
* left. The 0.5 um width is deliberate, because 0.42/20 fails the ss model's
* parameter check at -40 C.

xpullup1         pullup1     vss       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=20  ad=0.145   as=0.145   pd=1.58   ps=1.58   $ stack of three, weak
xpullup2         pullup2     vss       pullup1     vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=20  ad=0.145   as=0.145   pd=1.58   ps=1.58
xpullup3         sense       vss       pullup2     vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=20  ad=0.145   as=0.145   pd=1.58   ps=1.58
xsense1          sense       ngate     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58  $ twice the core diode
xsense2          sense       ngate     vss         vss  sky130_fd_pr__nfet_01v8  w=5     l=4   ad=1.45    as=1.45    pd=10.58  ps=10.58
xstart           pgate       sense     vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ strong, a weaker one starts later

.ends ref
