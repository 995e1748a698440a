* =============================================================================
* rc_noise.sp  Noise of 10 kohm into 15.9155 pF, corner at 1 MHz
* =============================================================================

vsource  in  0  dc 0  ac 1
rseries  in  c  10k
cload    c   0  15.9155p

.control
set wr_singlescale
set wr_vecnames
noise v(c) vsource dec 10 1 1g 1
echo "onoise_total $&noise2.onoise_total" > rc_noise.params
setplot noise1
wrdata rc_spectra.txt all
.endc
.end
