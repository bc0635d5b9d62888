* incilock reader link
.subckt reader_link rf_p rf_n p404=75u p408=75u hstep=0

* Scale both coils by (x/tan x)^2, x = pi 406 MHz hstep, because the trapezoidal rule makes every
* L and C look tan(x)/x larger at the deck's maximum step and so lowers the tank's resonance
* (0.54 % at 0.1 ns). hstep = 0 leaves the coils as drawn.
.param x={3.141592653589793*406e6*hstep + 1e-9}
.param warp={x/tan(x)}

* two tones behind one 50 ohm source resistance
v404 tone1 0 sin(0 {sqrt(8*50*p404)} 404e6 0 0 90)
v408 tone2 tone1 sin(0 {sqrt(8*50*p408)} 408e6 0 0 90)
rsource tone2 port 50

* coupled coils, sized by python3 -m incilock.link at tt
* (k = 0.21787, ctune = 4.6507 pF)
ctune port primary 4.6507p
lprimary primary 0 {33.5n*warp*warp}
lcoil coil rf_n {33.5n*warp*warp}
rcoil rf_p coil 4.60
kcoupling lprimary lcoil 0.21787
.ends reader_link
