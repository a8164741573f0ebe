# Block runs: the two prescaler modes shared a temperature folder

With the block runs side by side in four workers, the model bench at ff stopped with `temp_27/free_m1_k2.log: ran at TEMP [], not 27` (`signoff sim signoff/customquadclock.toml model --corner tt,ss,ff -j 3` at commit a008c02).
Both prescaler modes ran their free-running curves at the other temperatures in one subfolder each temperature, and the check that every log of that folder ran at the right temperature read the log of the other mode's run while ngspice was still writing it.
Each mode now has its own temperature folders (`temp_27_m0`, `temp_27_m1` and so on), so each check reads only its own mode's finished logs.
