# Monte Carlo cases

The runs, the last sign-off and the limits in this folder are written by make_case.tcl, which writes them anew with `tclsh tests/cases/mc/make_case.tcl`. crossings.toml and signoff_standin.sh are written by hand. The tests of tests/mc.test copy the folder into a scratch folder and break the copy in one way each.

The folder holds the files of the following table.

| path | contents |
|------|----------|
| runs/rf/CORNER/spec/values.csv | four mismatch samples of each sampled row at typical, slow_hot or fast_cold, as `signoff sim` writes them |
| runs/rf/CORNER/spec/rf/CORNER/post.txt | the post log of the corner's nominal run |
| crossings/rf/spec/values.csv | four samples of each sampled row at slow_cold and fast_hot, in one run |
| crossings/rf/spec/rf/CROSSING/post.txt | the post log of each crossing's nominal run |
| crossings.toml | the two crossings, as a crossings configuration adds them |
| signoff_values.csv | three samples of each sampled row at the three corners, as the last sign-off |
| lna.limits.toml | the locked limits with three samples a row in place of 40 |
| signoff_standin.sh | a stand-in for `signoff sim` with a chosen exit status, with or without a values file, for the tests of the Makefile's runs |

git ignores *.log files, so each post log is kept as post.txt, and the tests copy it to post.log.

Sample i of a run is the centre of its row and corner plus the step times the deviation 0, 1, -1 or 0 for i = 1 to 4. The mean is therefore the centre and sigma the step times sqrt(2/3). The nominal run lies 0.2 steps above the centre. The samples of the last sign-off lie 0.5, -0.5 and 0.8 steps from the centre, so its worst differs from that of the runs. The centres and steps are given in the following table.

| row | typical | slow_hot | fast_cold | slow_cold | fast_hot | step |
|-----|---------|----------|-----------|-----------|----------|------|
| s11 | -12.0 dB | -11.0 dB | -12.5 dB | -11.5 dB | -12.2 dB | 0.3 dB |
| s21 | 16.0 dB | 13.5 dB | 18.5 dB | 14.0 dB | 17.0 dB | 0.5 dB |
| nf | 4.3 dB | 5.3 dB | 3.3 dB | 5.8 dB | 3.9 dB | 0.1 dB |
| power | 9.0 mW | 7.7 mW | 10.75 mW | 7.3 mW | 11.4 mW | 0.3 mW |
| k | 30 | 34 | 27 | 33 | 29 | 1 |
| delta | 0.16 | 0.18 | 0.15 | 0.17 | 0.155 | 0.01 |
| s12 | -57 dB | -56 dB | -58 dB | -56.5 dB | -57.5 dB | 0.5 dB |

At slow_cold the second nf sample, 5.9 dB, lies past the limit of 5.88 dB. At fast_hot the second power sample lies on the limit of 11.7 mW, which holds.
