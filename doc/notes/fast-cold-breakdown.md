# Breakdown with fast transistors cold

The tank of 225 pH with a 445 ohm rsil shunt, tuned near 53 GHz, held the swing at slow_hot but put the most gain at 57 GHz. With the fast_hot process set at -20 C and 1.58 V (ff, HBT bcs, rsil, rppd and cmim wcs, the corner fast_cold) the buffer's peak VCE was 1.6125 V at 57 GHz against the breakdown row's 1.6 V (`signoff sim signoff/cauquad.toml quad --corner fast_cold`). The same tank took supply rejection over the 30 fixed seeds at fast_hot to 29.73 dB (seed 18) and 29.87 dB (seed 10) against 30 dB (`signoff sim signoff/cauquad.toml psr --corner fast_hot --samples 30`), while the run without mismatch gave 31.28 dB. No run had judged 1.58 V cold with fast transistors and the high passives, and the 30-seed supply rejection had been judged at tt alone. fast_cold is now a corner of `signoff/cauquad.toml` and `runs/cauquad3.toml` (`signoff/corners/fast_cold.toml`), and the row `supply_rejection_fast_hot` holds the psr bench's 30 seeds at fast_hot.

## Cause

The shunt alone set the tank's loss, so its parallel resistance was the same across the band, and the tank below the band gave 57 GHz more gain than 64 GHz. Fast HBTs cold carry the most gain, and the 57 GHz end carried it to the collectors, whose peak follows the swing. At fast_hot the same gain raised the output level, and the supply sidebands grow with it (the note on supply ripple sidebands with the LO on).

## Attempts

`make series-sweep` (runs/series_sweep.py) runs copies of lo_tank with a resistor between vcc and the coil and an rsil shunt, in the whole circuit with both buffers and the core drawn and extracted, with no mismatch. Swing is the least over 57 to 64 GHz; psr is psr_min_db. fast_cold entered the psr corners of the sweep after these points had run, so their fast_cold figures come from `signoff sim psr --corner fast_cold --samples 0` on `signoff/cauquad.toml` or `runs/crossings.toml` (the same circuit) with each point's tank copy as `-D tank=`; `make series-sweep` now runs them with the other psr corners.

| Tank: series resistor, shunt | Swing tt / slow_hot / slow_hot_high | Peak VCE fast_cold / fast_coldpassives | Lowest IRR fast_coldpassives | psr fast_hot / tt / fast_cold |
|---|---|---|---|---|
| before: none, 445 ohm at w = 1 um | 586.3 / 318.1 / 320.6 mVpp | 1.613 / 1.570 V | 29.67 dB | 31.28 / 34.65 / 25.02 dB |
| 16 ohm rppd, none | 698.7 / 382.0 / 384.4 | 1.612 / 1.658 | 29.55 | 30.34 / 33.11 / 21.37 |
| 16 ohm rhigh, none | 704.9 / 405.0 / 407.1 | 1.535 / 1.680 | 29.53 | 30.00 / 32.85 / 25.10 |
| 8 ohm rppd, 870 ohm at w = 1 um | 480.1 / 263.6 / 265.8 | 1.477 / 1.492 | 29.74 | 34.55 / 33.67 / 29.62 |
| 8 ohm rppd, 870 ohm at w = 0.5 um | 616.5 / 335.7 / 338.2 | 1.595 / 1.584 | 29.62 | 31.76 / 34.02 / 24.46 |
| 8 ohm rhigh, 870 ohm at w = 0.5 um | 617.5 / 342.9 / 345.2 | 1.562 / 1.592 | 29.61 | 31.76 / 33.99 / 26.17 |
| 8 ohm rppd, 1300 ohm at w = 0.5 um | 584.7 / 320.1 / 322.4 | 1.583 / 1.586 | 29.61 | 33.28 / 33.99 / 26.25 |
| 8 ohm rhigh, 1300 ohm at w = 0.5 um | 585.6 / 326.2 / 328.4 | 1.554 / 1.595 | 29.59 | 33.28 / 34.00 / 27.89 |
| 12 ohm rppd, 1800 ohm at w = 0.5 um | 525.7 / 289.1 / 291.4 | 1.498 / 1.522 | 29.70 | 34.64 / 33.48 / 29.77 |
| 10 ohm rhigh, 1500 ohm at w = 0.5 um | 559.7 / 313.6 / 315.9 | 1.509 / 1.565 | 29.64 | 34.30 / 33.69 / 30.33 |
| 8 ohm rppd, 1300 ohm at w = 0.5 um, 215 pH | 615.4 / 336.0 / 338.4 | 1.612 / 1.610 | 29.54 | 31.65 / 34.43 / 23.92 |
| product: 10 ohm rppd, 1300 ohm at w = 0.5 um | 573.5 / 314.2 / 316.6 | 1.552 / 1.562 | 29.64 | 34.41 / 33.77 / 28.09 |

- A resistor in series with the coil has a parallel equivalent that rises as the square of the frequency, so it lifts 64 GHz against 57 GHz, and the collector current drops across it, which lowers the peak VCE at every corner. With no shunt the tank loses the rsil's temperature coefficient and its low value at the cold, low-passive crossing, so the peak VCE rises at fast_coldpassives (1.658 V with rppd).
- rhigh, whose -2300 ppm/K and high wcs value take gain from fast_cold, gives back the same gain at fast_coldpassives, where it is at bcs and cold, and its mismatch coefficient is more than three times that of rppd.
- The shunt's strip of rsil carries a capacitance to the substrate that tunes the tank further down. At w = 1 um, 870 ohm took a fifth of the swing at slow_hot against the same resistance at w = 0.5 um.
- A smaller coil (215 pH) moves the tank toward 57 GHz and loses the peak VCE again.

## Fix

Each tank is a 225 pH coil with 10 ohm of rppd in series from vcc and a 1300 ohm rsil shunt at w = 0.5 um from vcc to the output (`ip/lo_tank.spice`). The drawn buffer, the filter core, the input stage and the bias are unchanged, and the power at tt is 39.35 mW.

The product point gives a peak VCE of 1.552 V at fast_cold and 1.562 V at fast_coldpassives, a least swing of 314.2 mVpp at slow_hot and 316.6 mVpp at slow_hot_high, and 34.41 dB of supply rejection at fast_hot without mismatch. Over the 30 fixed seeds (`make series-sweep`, its `--seeds` run) the worst supply rejection at fast_hot is 32.61 dB, and at tt the worst IRR is 29.955 dB with a phase sigma of 0.40 degrees and an amplitude sigma of 1.26 %, against 28.32 dB, 0.46 degrees and 1.67 % before. The systematic phase error without mismatch is +2.53 degrees (+2.52 before). The cost is 4 mVpp of the swing at slow_hot and 0.03 dB of the lowest IRR at fast_coldpassives.

Two findings stay listed. Supply rejection without mismatch at fast_cold, which no run had judged, rose from 25.02 to 28.09 dB but stays under 30 dB; the sidebands follow the buffers' gain, which is highest there, and 10 ohm of rhigh with a 1500 ohm shunt gives 30.33 dB at fast_cold with the same swing at slow_hot, but its seeds have not been run. The planted fault `fault_cn_sign_mismatch` now leaves the worst seed at 27.21 dB, over the 27 dB of irr_mismatch, because the product's worst seed rose by 1.6 dB; the same patch is still caught by the function row.
