# Noise bench cases

Hand-written ascii raw files in the form that ngspice-45 writes for `noise ... 1` followed by
`setplot noise1` and `write` with `set filetype=ascii`. The densities are in V/sqrt(Hz) across the
bench's 1 ohm transresistance, so they read as A/sqrt(Hz).

| file | content |
|---|---|
| small.raw | two devices at 1, 10 and 100 MHz: a BSIM4 nfet whose total is 5, 3.61 and 3 pA/sqrt(Hz) (flicker 4, 2 and 0, the rest 3), and a resistor flat at 2 pA/sqrt(Hz) |
| cut.raw | small.raw cut off inside its values, as a killed run leaves it |
| count.raw | small.raw with one point more declared than it holds |
| nodev.raw | the output spectrum alone, with no device contribution |
