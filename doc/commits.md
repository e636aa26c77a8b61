# redquad-dll: commits named in the records and absent from the history

The records of the fine pump's repair, the dummy-node follower, the vctlp replica trials, the kit
multipliers and mismatch by block name the commits below. Those commits were made on a line of
work that was not kept as commits; the state that it reached entered the history as one commit,
53d1021, whose sources are those of the last commit in the list (7cb3cd2). A figure that names
one of these commits was made on the state described beside it, and was not rerun on 53d1021
unless its record says so. The states between are not in the history and can't be checked out;
each record says what differed.

| commit | state of the sources |
|---|---|
| 0cf46ff | kit devices written with `mult=N m=N` (review row G9); PFD_F and CP_F as at 04abe82 |
| 92bd1a0 | 0cf46ff with the fine-charge and follower benches; CP_F's follower still nfet only |
| 9ab802f | CP_F's follower with its pfet half and 110 uA tails (Design failures, note 70) |
| 72e7497 | the fine-charge bench as committed; PFD_F's switch pairs still hand over with both off |
| 5d06096, 55138c4 | PFD_F's skewed drivers and delayed reset (Design failures, note 71) |
| 5428ac1, 2f542cf, ae0d918 | the trial of a follower loop for the vctlp replica, later backed out (notes 72 to 74) |
| 73205e9, 0a48b0a | the diode replica back, the follower of note 70 and the PFD_F of note 71 |
| d4e95c2 | PFD_F's evaluate stacks at 1.89/0.15, arm pfets at 0.84/0.15, XMdon at 1.26 um (note 75) |
| c2fe5d6 | d4e95c2 with records only; the state of the CI-style run in doc/ci_time.md, section 8 |
| 7cb3cd2 | the line bench at 120 cycles from 700 MHz; the sources of 53d1021 |
