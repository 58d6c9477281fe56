# Buffer tank damped by the collector-base capacitance

With the tank first tuned on its own, the collector-base capacitance of the pair fed the output back to the bases and loaded the tank to 97 ohm a side and a Q of 1.2, so the swing fell short. Fix: cross-coupled 4.5 fF cap_cmim from each collector to the opposite base, against about 3.5 fF of collector-base capacitance a side, and the shunt retuned to 201 ohm. More neutralization (5.5 fF with a 40 fF coupling capacitor) gave a negative input resistance of about -6 kohm at 64 GHz at fast_hot, so 4.5 fF is kept. A cascode would fix the Miller term too, but with the emitters at 0.3 to 0.4 V it would leave the pair only 0.1 to 0.25 V of VCE at 1.43 V.
