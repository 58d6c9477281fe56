# Bias supply rejection

The first lo_bias gave only -24 dB from VCC to the base bias outputs at tt. The NMOS that feeds the PMOS mirror had its drain following VCC, and with its low output resistance about 95 % of the ripple reached the PMOS gate. Fix: the feed is cascoded, with its gate on the iref pin, which a 3.6 kohm rppd holds 0.36 V above the reference diode.

A plain diode-plus-resistor string for vb_in and vb_buf had about 2 kohm of source impedance, which turns the PMOS output conductance straight into ripple. Fix: a VBE-multiplier shunt (an npn13G2 with its offset resistor from collector to base), about 220 ohm. The worst transfer is now -33.3 dB to vb_in and vb_buf (slow_cold, flat from 1 kHz, limited by the 0.23 V across the PMOS sources) and -66.6 dB to vtail.
