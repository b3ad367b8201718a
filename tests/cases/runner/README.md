# Runner cases

Each case feeds tests/runner.test one fault of the bench runner's inputs. The netlists are the 6 dB pad of tests/cases/lna_attenuator.spice with one change, and the limits files hold only the entries that the case needs.

| case | change |
|------|--------|
| unknown_model.spice | the input arm Rin is a transistor of the model sg13_no_such_nmos |
| broken_element.spice | the series arm Rser has one node and its value |
| limits_no_such_figure.toml | a second spec entry names rf.no_such_figure |
| limits_no_figure.toml | the spec entry s11 has no figure line |
| limits_garbled_figure.toml | the figure of s11 reads s11_max_db, without its bench |
| limits_two_figures.toml | the spec entry power has two figure lines |
| benches/lna_rf_post.tcl | a stand-in post script that prints figures.txt of the run folder and fails without one |
