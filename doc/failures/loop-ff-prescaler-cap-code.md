# Loop bench: at ff the block runs set the prescaler outside the middle of its DAC

With the extracted prescaler, the block runs at ff kept the first capacitor code whose current DAC reached the centred frequency, code 1, where the centred current codes were 19 (384 MHz) and 22 (576 MHz), below the middle half of the DAC (32 to 96).
The prescaler bench's centring and the logic go on to the next capacitor code in that case, and centre at code 2 with current codes 64 to 68.
At code 1 the 384 MHz locked phase sat 293 ps after the injecting edge, and one side of the Adler fit did not lock at 0.6 of the fitted range; the transistor run then corrected 29 % less than the model (172.3 against 243.7 ps) and model_agreement missed at ff with 25.0 % (`signoff sim signoff/customquadclock.toml loop --corner ff` at commit bb15046).

The block runs now give way once to the neighbouring capacitor code when the centred current code would lie outside the middle half, and come back if that code does not reach the frequency.
At ff they now set capacitor code 2 with current codes 66 and 63, and model_agreement is 13.5 % there (the same bench at commit cb21029, repeated by the sign-off run of CI at commit e4583eb).
The 384 MHz correction at ff is still 19 % under the model's, listed in `signoff/pending`.
