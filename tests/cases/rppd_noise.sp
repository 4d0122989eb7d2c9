ROTAC lone rppd noise
* The test writes the header beside this deck with the kit's resistor corner and a temperature.
.include rppd_header.spice
itest 0 top dc 0 ac 1
xresistor top 0 0 rppd w=1u l=50u

.control
set wr_singlescale
set wr_vecnames

* resistance from a current sweep
dc itest 0 2u 1u
wrdata rppd_dc.txt v(top)

* output noise with no current, so the resistor shows thermal noise alone
noise v(top) itest dec 10 1meg 10meg
setplot previous
wrdata rppd_noise.txt onoise_spectrum
.endc
.end
