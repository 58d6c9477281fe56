.subckt coil a b l=182p
* lumped, q = 10 at 60.5 GHz: r = w l / 10, 3.8013e10 ohm/H, 6.92 ohm at 182 pH
* l covers the coil's leads from the pads of the cell that it loads
lcoil a middle {l}
rcoil middle b {l * 3.8013e10}
.ends coil
