# band_overlap

The limit is a least overlap of 5 % between adjacent bands, band b+1's search top over band b's
lowest lock frequency, at every corner and at -40, 27 and 125 C (tune bench). On the schematic
with estimated wiring the least was 6.7 % at ss_hot, -40 C (commit fe00a0d). On the extracted line
at its first sizes it was 5.89 % there (commit 486e0cf, extracted), while band_high missed.

## Attempt 1: every starving device, the bypass and the replica 1.2 times wider

Commit c2d8c07 (`signoff sim signoff/redquad.toml tune --corner tt,ss_hot,ff_cold -j 3`,
extracted). MNs 16.8/0.85, MPs 28.8/0.85, MNb 1.8/1, and the vctlp replica at 0.7 of them.
Figure: 2.78 % at ss_hot, -40 C (10.84 % at 27 C, 10.73 % at tt, -40 C), while band_high rose to
758.4 MHz there. Failed: scaling the bypass with the starving devices raised each band's slow end
by the full 1.2 but its top at v_g by only 1.16, so each band's range shrank from 1.67 to 1.63.
Band 1's slow end (324.6 MHz) then lay 2.8 % under band 2's search top (333.7 MHz).
