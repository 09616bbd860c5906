# Design notes

Each entry is a failure met while the channel was designed, with its cause and the fix. Figures
come from schematic simulations at the corner named.

## References and bias

- **Followers could not reach their levels from plain taps.** A follower's VGS moves by about
  100 mV over the corners, and an nMOS follower for vth would need its gate above 1.1 V at slow.
  The vth and vhold followers are pMOS and the vref and vdump followers nMOS, each with a level-shift
  replica whose source sits on the rppd tap, so the output equals the tap voltage.
- **The vref flipped-voltage follower's input device fell into triode.** The shunt device's VGS
  (0.45 V) was below vref. A 0.6u x 16u shunt puts its gate near 0.6 V and still sinks 3.5 uA
  within 10 mV.
- **vdump came out 51 mV below vref.** The vdump follower's current density was scaled the wrong
  way. It is now 2.5 times wider than the vref follower, with the same finger width, and sits
  27 to 37 mV above vref over the corners.
- **vref read 17 mV above its tap.** The replica and the follower had different finger widths, so
  the narrow-width threshold shift did not cancel. Every follower now uses the replica's finger
  width, with L = 4u against DIBL.

## Mirrors

- **Discharge ratio error of -0.6 % at tt.** The two cascodes had different widths, so the bottom
  devices sat 25 mV apart in VDS near the edge of saturation. Matched 4u x 2u cascode fingers and a
  bottom VDS of 0.25 V bring the error to -0.10 % at tt. It is -0.48 % at the fast corner.

## Bridge bias

- **A plain blind follower lost 21 nA as ctiain rose from 0.40 to 0.75 V.** The sg13_hv nMOS needs
  about 0.3 V across it for a low output conductance, and only vref minus the blind bias is
  available. An LV cascode on a tracking rppd replica was added and the blind bias lowered to
  0.13 V, which gives -1.0 nA at tt and -2.1 nA at fast. A wider and longer cascode was worse
  (-1.5 nA at tt and 106 nA of off-state leakage at fast).
- **bias_en could not switch the follower gates.** Switching or filtering those gates disturbs them
  for tens of microseconds. bias_en turns off the cascodes instead, through an sg13_hv level shifter,
  and the follower gates stay on their replicas.
