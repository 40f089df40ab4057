kit resistors in .noise against 4kTR
* PDK_ROOT is put in by tests/test_noise.py
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
Vnin in 0 dc 0 ac 1
Ra in a 1e12 noisy=0
Rb in b 1e12 noisy=0
Xr1 a 0 0 rppd w=1u l=4.6u b=0
Xr2 b 0 0 rsil w=10u l=5u
Vt1 t1 0 1m
Xt1 t1 0 0 rppd w=1u l=4.6u b=0
Vt2 t2 0 1m
Xt2 t2 0 0 rsil w=10u l=5u
.control
pre_osdi PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
op
let r_rppd = -1m/i(vt1)
let r_rsil = -1m/i(vt2)
echo "r_rppd = $&r_rppd"
echo "r_rsil = $&r_rsil"
noise v(a) vnin dec 1 1e3 1e6
setplot previous
let e = onoise_spectrum[0]
echo "e_rppd = $&e"
noise v(b) vnin dec 1 1e3 1e6
setplot previous
let e = onoise_spectrum[0]
echo "e_rsil = $&e"
.endc
.end
