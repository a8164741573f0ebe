# Loop bench: a snapshot that set the fixed header gate made the runs move away from the model

The fixed header gate vbf of the split-header converter follows its diode through a 10 kHz filter.
When the loop bench's transistor runs start the ring from the operating point, vbf is kicked and then relaxes through the judged cycles.
In operation, the sequencer's bypass has held vbf at its diode's voltage for hundreds of microseconds before the loop closes.
So commit b1a0d4c had each pre-run's snapshot put vbf, and the filter's isolated node, at the diode's voltage vfd.

The bench then moved further from the model.
model_agreement rose from 4.4 / 12.7 / 31.2 % to 29.6 / 30.8 / 57.4 % at tt / ss / ff (`signoff sim signoff/customquadclock.toml loop`, development runs at commits b1bbf62 and b1a0d4c).
The cause was not examined. A likely one, not checked: the snapshot's vfd is read while the ring runs a few nanoseconds after its start, when the diode is not yet at the voltage that the bypass settles to, so each judged run started from a second and larger jump of the gate.

Fix: commit 087b0ad reverted the change, and the kick was made smaller in the circuit instead.
Commit 49df7b2 uses a 200 kOhm resistor into 77 pF, the same corner with half the kick; the failure note "the fixed gate filter read the solver's shunts" has the details.
With it, model_agreement is 14.6 / 10.8 / 23.8 % at tt / ss / ff (CI run 7b57ab3).
The miss at ff stays in `signoff/pending`.
