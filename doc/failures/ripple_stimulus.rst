Quiet conversions read wrong in the ripple bench
================================================

In the fresh-clone CI run of 2026-12-20, supply_ripple read 2 LSB at two
corners, and even a quiet conversion was off: MAC = -13 read -2 at tt and -1
at ss_cold instead of -4, while the same pattern read -4 in the mac bench.

Cause. Once the ripple bench ran every level in one transient, the stimulus
stepped the ripple amplitude and phase three cycles ahead of each START. That
is cycle 7 of the conversion before it, so its last decisions (b1, b0 and the
last d) saw the step.

Fix. The step now comes 7 ns ahead of START, after the previous code is
registered and sampled, and a cycle before the next window opens
(tests/test_stimulus.py holds the timing). The ripple re-run at three corners
(`signoff sim signoff/silver_tally.toml ripple --corner tt,ss_cold,ff_hot`,
08:31 to 09:01) read every quiet code right, but -24 still reads -8 at 20 mV
and tt, so supply_ripple stays in signoff/pending until that is traced.
