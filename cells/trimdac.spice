* =============================================================================
* trimdac.spice  Six-bit offset trim current DAC
* =============================================================================

.subckt trimdac vdd vss pbias fold_p fold_m en t5 t4 t3 t2 t1 t0

* -----------------------------------------------------------------------------
* Source and splitter
* -----------------------------------------------------------------------------

* source, two 10/1 fingers of the tail's geometry so Iu tracks the tail
xsource0     common    pbias     vdd      vdd     sky130_fd_pr__pfet_01v8 w=10    l=1    ad=2.9    as=2.9    pd=20.58 ps=20.58
xsource1     common    pbias     vdd      vdd     sky130_fd_pr__pfet_01v8 w=10    l=1    ad=2.9    as=2.9    pd=20.58 ps=20.58

* The splitter gates are tied to vss, so common settles one V_SG below vdd
* (1.26 V at ss_cold, which leaves 0.36 V across the source). The splitter
* well is tied to common to remove the body effect from that V_SG.

* splitter units, 4/8 for matching at 80 nA
* Units of L = 16 um fall in a pfet bin that needs about 17 Newton
* iterations a time step at 125 C and made a supply-ramp transient twenty
* times slower. 4/8 has twice their area and stays under 0.35 LSB of DNL.

* dump unit
xunit_dump   vss       vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58

* bit 0, 1 unit
xunit0_00    bit0      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58

* bit 1, 2 units
xunit1_00    bit1      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit1_01    bit1      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58

* bit 2, 4 units
xunit2_00    bit2      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit2_01    bit2      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit2_02    bit2      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit2_03    bit2      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58

* bit 3, 8 units
xunit3_00    bit3      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit3_01    bit3      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit3_02    bit3      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit3_03    bit3      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit3_04    bit3      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit3_05    bit3      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit3_06    bit3      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit3_07    bit3      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58

* bit 4, 16 units
xunit4_00    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_01    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_02    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_03    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_04    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_05    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_06    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_07    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_08    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_09    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_10    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_11    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_12    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_13    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_14    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit4_15    bit4      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58

* bit 5, 32 units
xunit5_00    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_01    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_02    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_03    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_04    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_05    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_06    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_07    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_08    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_09    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_10    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_11    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_12    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_13    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_14    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_15    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_16    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_17    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_18    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_19    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_20    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_21    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_22    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_23    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_24    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_25    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_26    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_27    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_28    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_29    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_30    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xunit5_31    bit5      vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58

* Dummy ring round the splitter array, 36 units with drain and source on
* common. Their gates share the array's vss gate bars, so lvs keeps them.
xdummy_00    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_01    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_02    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_03    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_04    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_05    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_06    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_07    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_08    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_09    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_10    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_11    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_12    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_13    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_14    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_15    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_16    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_17    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_18    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_19    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_20    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_21    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_22    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_23    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_24    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_25    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_26    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_27    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_28    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_29    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_30    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_31    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_32    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_33    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_34    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy_35    common    vss       common   common  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------

* The switches are NMOS with the gate driven to vdd. A PMOS switch needs 1.1 V
* of V_SG at ss_cold, which leaves 0.5 V of 1.62 V for the source and splitter
* together and would need a separate bias for the splitter gates.

* switches, minimum size to keep the struck diffusion on the folds small
xswitch_p5   bit5      steer_p5  fold_p   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_m5   bit5      steer_m5  fold_m   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_p4   bit4      steer_p4  fold_p   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_m4   bit4      steer_m4  fold_m   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_p3   bit3      steer_p3  fold_p   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_m3   bit3      steer_m3  fold_m   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_p2   bit2      steer_p2  fold_p   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_m2   bit2      steer_m2  fold_m   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_p1   bit1      steer_p1  fold_p   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_m1   bit1      steer_m1  fold_m   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_p0   bit0      steer_p0  fold_p   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch_m0   bit0      steer_m0  fold_m   vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Switch drivers
* -----------------------------------------------------------------------------

* While en is low both switches of every bit are open. The bit groups then
* starve and the dump unit takes what the source still gives (0.7 to 2.1 uA).

* drivers, minimum size since the logic is static

* enable inverter
xen_p        en_n      en        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xen_n        en_n      en        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* bit 5 inverter and gates
xinv_p5      t5_n      t5        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xinv_n5      t5_n      t5        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pa5     stack_p5  t5_n      vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pb5     steer_p5  en_n      stack_p5 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pc5     steer_p5  t5_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pd5     steer_p5  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_ma5     stack_m5  t5        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mb5     steer_m5  en_n      stack_m5 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mc5     steer_m5  t5        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_md5     steer_m5  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* bit 4 inverter and gates
xinv_p4      t4_n      t4        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xinv_n4      t4_n      t4        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pa4     stack_p4  t4_n      vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pb4     steer_p4  en_n      stack_p4 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pc4     steer_p4  t4_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pd4     steer_p4  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_ma4     stack_m4  t4        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mb4     steer_m4  en_n      stack_m4 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mc4     steer_m4  t4        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_md4     steer_m4  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* bit 3 inverter and gates
xinv_p3      t3_n      t3        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xinv_n3      t3_n      t3        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pa3     stack_p3  t3_n      vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pb3     steer_p3  en_n      stack_p3 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pc3     steer_p3  t3_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pd3     steer_p3  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_ma3     stack_m3  t3        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mb3     steer_m3  en_n      stack_m3 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mc3     steer_m3  t3        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_md3     steer_m3  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* bit 2 inverter and gates
xinv_p2      t2_n      t2        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xinv_n2      t2_n      t2        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pa2     stack_p2  t2_n      vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pb2     steer_p2  en_n      stack_p2 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pc2     steer_p2  t2_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pd2     steer_p2  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_ma2     stack_m2  t2        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mb2     steer_m2  en_n      stack_m2 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mc2     steer_m2  t2        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_md2     steer_m2  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* bit 1 inverter and gates
xinv_p1      t1_n      t1        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xinv_n1      t1_n      t1        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pa1     stack_p1  t1_n      vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pb1     steer_p1  en_n      stack_p1 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pc1     steer_p1  t1_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pd1     steer_p1  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_ma1     stack_m1  t1        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mb1     steer_m1  en_n      stack_m1 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mc1     steer_m1  t1        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_md1     steer_m1  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* bit 0 inverter and gates
xinv_p0      t0_n      t0        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xinv_n0      t0_n      t0        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pa0     stack_p0  t0_n      vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pb0     steer_p0  en_n      stack_p0 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pc0     steer_p0  t0_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_pd0     steer_p0  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_ma0     stack_m0  t0        vdd      vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mb0     steer_m0  en_n      stack_m0 vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_mc0     steer_m0  t0        vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnor_md0     steer_m0  en_n      vss      vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends trimdac
