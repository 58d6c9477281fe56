.subckt coil a b
* 182 pH, q = 10 at 60.5 GHz: r = wl/10 = 6.92 ohm
lcoil a middle 182p
rcoil middle b 6.92
.ends coil
