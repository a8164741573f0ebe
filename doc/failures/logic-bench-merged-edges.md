# Logic bench: merged fb edges hid a loop slip

The harness first drove each plant edge as a 2 ns pulse.
After a model update, the plant's loop slip put an extra fb edge 1.8 ns before the next one, whose rising edge then fell inside the first pulse and was lost, so the fb count never moved and loop_slip failed (`signoff sim` of the logic bench at tt, model and RTL).
Pulses are now 200 ps wide, and the bench raises an error on any two fb or monitor edges closer than that, so a merged edge fails its case instead of passing unseen.
