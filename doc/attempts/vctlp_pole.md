# vctlp pole

The line's p side follows vctl through the vctlp replica, whose pole should stay above 200 MHz
over the control window at every corner, so that a correction does not land cycles late. The
diode replica (MPr at 0.7 of MPs driving the gates of all 14 MPs, about 2 pF) gives 44 to
171 MHz at tt, 30 to 123 MHz at ss_hot and 63 to 222 MHz at ff_cold, least at the bottom of the
window (`runs/vctlp_pole.py`, commit 0cf46ff, schematic).

## Attempt 1: a five-times replica

MNr and MPr at five times their width, so the diode's gm rises with its current. Figure: about
150 MHz at ss_hot at the bottom of the window, for 3.3 mA at tt (design-time deck, commit
0cf46ff, schematic). Failed: the pole grows more slowly than the current, because the wider MPr
adds its own gate to the node, and the current is over the power left (the IP is at about 5.9 mW
of its 7 mW at tt).

## Attempt 2: a unity-gain OTA buffer

A small diode replica sets a reference, and a unity-gain OTA with 0.54 mA of tail current drives
the MPs gates. Figure: about 106 MHz at ss_hot (design-time deck, commit 0cf46ff, schematic).
Failed: a single-stage OTA in unity feedback on 2 pF needs several times that current for
200 MHz.

## Attempt 3: a follower loop around MPr

MF, an lvt source follower whose gate is MPr's drain, drives vctlp, with MC keeping MNr's drain
near vctlp and MPr widened to 1.05 of MPs (Delay line: tuning range and guard voltage, section
6). Figure: 516 to 864 MHz at tt, 312 to 474 MHz at ss_hot, 887 to 1397 MHz at ff_cold, for
about 155 uA more at tt (commit 2f542cf, schematic), met. The tune rows held at the three
corners, but the line ran 3 to 6.5 % slower above the bottom of each band, and with the other
blocks of commit 55138c4 the loop bench at ss_hot found no band for its 600 MHz lock and 90
degree start (Design failures, note 74). Failed on the loop, so it was backed out.

The pole stays open. A follower whose law matches the diode's at every corner (MPr's drain held
at vctlp by a level shifter that does not ring, see Design failures, note 73) is the next step.
