# cqc_logic: tracking stepped the wrong way

The first sequencer stepped the prescaler's current code down on early decisions.
Run in Python at tt, the model's plant locked at its centred code and moved 3 codes up (a faster prescaler) gives late in 64 of 64 decisions in both modes, because latch 1 then samples before the window.
Stepping down on early would therefore have pushed the prescaler further from the injection.
Late now steps the code down and early steps it up, and the logic bench's tracking_follows_temperature case shows the code rising from 67 to 79 as a ramp to 125 C slows the prescaler, with lock held (model and RTL).
