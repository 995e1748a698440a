devices  Single-device figures behind the design notes
* =============================================================================
* devices.sp  PMOS switch V_SG, resistor units and the Miller capacitor
* =============================================================================

* a minimum pfet as a diode at bit 5's current (32 units of 80 nA)
vsupply  supply  0  {vdd}
xswitch  drain   drain  supply  supply  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
iswitch  drain   0      2.56u

* one divider unit and a one-square piece of the same width; their
* difference takes out the ends
vunit    unit    0      0.1
xunit    unit    0      0  sky130_fd_pr__res_high_po  w=1.41  l=42.5
vsquare  square  0      0.1
xsquare  square  0      0  sky130_fd_pr__res_high_po  w=1.41  l=1.41

* the Miller capacitor, read from its current at 1 MHz
vmiller  miller  0      dc 0.9  ac 1
xmiller  miller  0      sky130_fd_pr__cap_mim_m3_1  w=36  l=36

.control
op
let switch_vsg_v = v(supply) - v(drain)
let unit_kohm = 0.1 / -i(vunit) / 1e3
let square_ohm = 0.1 / -i(vsquare)
let sheet_ohm = (unit_kohm * 1e3 - square_ohm) / ((42.5 - 1.41) / 1.41)
print switch_vsg_v unit_kohm sheet_ohm
ac lin 1 1meg 1meg
let miller_pf = mag(i(vmiller)) / (2 * pi * 1e6) * 1e12
print miller_pf
.endc
.end
