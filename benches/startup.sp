* gyrail start-up from enable, low range, no load
.include benches/harness.inc
.include cells/gyrail.spice

xdut VIN 0 VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFB VFB VCORE gyrail

* The run starts from a discharged chip with the battery connected at t = 0
* (uic, no operating point), because an operating point of the off state only
* converged through ngspice's transient fallback.

* enable, VIN domain, 1 us edge at 10 us
ven ens 0 pwl(0 0 10u 0 11u {vdd})
ren ens EN 1k

* sleeping core holds the range inputs low
rbhi BIAS_HI 0 1k
rseg SEGL_EN 0 1k
rsof SEGS_OFF 0 1k

* 1 nF decoupling
xcl VCORE 0 cap_cmim w=816.5u l=816.5u

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(VCORE)
tran 50n 900u 0 100n uic
wrdata vcore.dat v(VCORE)
echo t_enable 10e-6 > params.txt
.endc
.end
