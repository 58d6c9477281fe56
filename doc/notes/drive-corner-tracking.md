# Swing over the corners and supply sidebands

With the drawn core, the 5 mA buffers and the follower tank, quad gave a least swing of 235 mVpp at slow_cold (64 GHz binds), and the psr bench gave 27.3 dB at tt. Both rows missed, and the power at tt stood at 39.3 mW.

## Where the band tilt comes from

The fundamental was followed from stage to stage at slow_cold in a copy of the quad60 deck that the project does not keep, so its figures are left out here. It put most of the tilt from 57 to 64 GHz on the pole of the input pair's collector node (86 ohm against the capacitance of the pair and the six followers), with the followers and the filter adding a little each and the buffer flat. Neither the buffer coil nor a change of value in the input stage moves that pole much, so the tilt stays and the level is raised instead.

## Changes

- The input tail is an L = 2 um sink (w = 832 um, 4.3 mA at tt). Against the L = 0.5 um reference diode it carries 16 % more at slow_cold and 13 % less at fast_hot, so the drive is highest where the swing was lowest and lower where the followers came closest to cut-off. Its isolation resistor went from 10 to 7.4 ohm to keep the sink's headroom at slow_cold with the larger current there.
- The follower sinks are L = 1.5 um (w = 888 um, 5.8 mA at tt), for less output conductance against the ripple on their drains. They carry 13 % more at slow_cold and 10 % less at fast_hot.
- The shunt of each follower sink tank went from 79 fF to 37.5 fF, so that the tank resonates at 61 GHz and the branch no longer draws about 1.3 mA of each follower's current in the band. Its 2f path is -47 ohm at 121 GHz, against -19 ohm before. The lowest IRR over the band did not fall at any corner.
- The sink gate capacitor went from 10 to 20 pF, which halves the ripple that the sinks' gate-drain capacitance puts on their gates.
- The buffer coupling capacitors went from 40 to 50 fF and the tank shunt from 101 to 113 ohm. Of the two, the shunt buys more swing for the same loss in the 30-seed IRR.

## Attempts

Each step adds to the one above it. The swing is the least over the band at slow_cold from quad (`signoff sim signoff/cauquad.toml quad --corner slow_cold`) from step 6 on. Steps 1 to 5 were measured at 64 GHz on a copy of the quad60 deck that the project does not keep, so their swings are left out. The sidebands are psr_min_db at tt with no mismatch.

| Step | Swing, slow_cold | Other figures |
|---|---|---|
| before | 235 mVpp | psr 27.3 dB, 39.3 mW at tt |
| 1: input tail L = 2 um, 4.4 mA; follower sinks L = 1 um, w = 640 um | | followers cut off at fast_hot (-0.02 mA), input tail sink 0.242 V at slow_cold, psr 29.7 dB, 38.7 mW |
| 2: tank shunt 55 fF | | follower_min 0.16 mA at fast_hot |
| 3: tank shunt 45 fF | | follower_min 0.27 mA at fast_hot, psr 30.3 dB |
| 4: coupling 50 fF, tail isolation 7.4 ohm | | input tail sink 0.253 V at slow_cold, worst of 30 seeds 27.67 dB |
| 5: gate capacitor 20 pF | | psr 30.7 dB, lowest IRR 30.28 dB at fast_hot |
| 6: tank shunt 37.5 fF | 307 mVpp | psr 30.9 dB |
| 7: follower sinks L = 1.5 um, w = 880 um | 313 mVpp | psr 31.4 dB, 39.2 mW, but follower_min 0.144 mA at fast_coldpassives |
| 8: follower sinks w = 896 um, input tail 832 um | | follower_min 0.21 mA at fast_coldpassives, 39.48 mW at tt |
| 9: follower sinks w = 888 um | 312 mVpp | follower_min 0.19 mA at fast_coldpassives, 39.3 mW, but 278 mVpp at slow_hotpassives; 27.77 dB worst of 30 seeds |

Step 9 left the slow_hotpassives crossing short: the long sinks give less current hot, and there the hot rsil of the filter takes 1.4 dB more at 64 GHz than at slow_cold. The buffer was then varied on step 9:

| Buffer | slow_hotpassives swing | Worst of 30 seeds | Phase sigma | Amplitude sigma |
|---|---|---|---|---|
| 50 fF, 101 ohm (step 9) | 278 mVpp | 27.77 dB | 1.28 deg | 0.86 % |
| 60 fF, 101 ohm | | | | |
| 50 fF, 110 ohm | 299 mVpp | 27.53 dB | 1.35 deg | 0.76 % |
| 60 fF, 110 ohm | 308 mVpp | 27.37 dB | 1.39 deg | 0.86 % |
| 50 fF, 116 ohm | 311 mVpp | 27.38 dB | 1.39 deg | 0.71 % |

The buffer keeps 50 fF and 113 ohm.

The coupling later went to 52 fF, when the buffer tails became L = 1 um (see the note on supply sidebands at the corners).
