Resistor-only RC stage for the noise bench's tests (writes noise_rc.dat and noise_rc_short.dat)
* 20 kOhm into 1 pF at 27 C: kT/C = 4.1440e-9 V^2, corner 7.9577 MHz.
* Run it with ngspice -b noise_rc.sp from this folder, then put the recorded-output line on top
* of each file.
.temp 27
vin in 0 dc 0 ac 1
r1 in out 20k
c1 out 0 1p

.control
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 40 100 10g 1
setplot previous
wrdata noise_rc.dat all
noise v(out) vin dec 40 100 20meg 1
setplot previous
wrdata noise_rc_short.dat all
.endc
.end
