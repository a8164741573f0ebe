# cqc_prescaler layout: the kit's PCells are missing in KLayout's batch mode

A first script that placed the kit's PCells, run with `klayout -b -r`, stopped at once, because `pya.Library.library_by_name("SG13_dev")` returned None.
The kit registers its PCell library from an autorun macro under its klayout folder, and KLayout runs autorun macros with `-zz` but not with `-b`.
The Makefile runs the script with `KLAYOUT_PATH` set to the kit's klayout folder and `klayout -zz`, and the script stops with an error that names KLAYOUT_PATH when the library is not loaded.
