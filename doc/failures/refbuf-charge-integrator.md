# refbuf bench: the supply charge integrator lost the charge at the cold corners

The bench first copied the receivers' supply current onto 1 pF across 1 TOhm, as the PFD bench does for the pump's charge, and read the charge of each reference cycle as a difference of that node's voltage.
At ss_cold and ff_wcs it stopped with "current -0 is not positive" (commit 3185608).
The edge deck's operating point needs gmin or source stepping at every corner, since the loop divider's dynamic nodes settle mid-rail, and at ss_cold and ff_wcs it was found only by ngspice's transient operating point.
The integrator node then started at -1.97e6 and -4.26e6 V, where the 0.2 pC of a cycle lay below the node's tolerance and the printed resolution.

A `.meas integ` of the input source's current had failed in another way, in a development deck with a kit flip-flop's clock pin on the source: it gave 8.8 fF, where trapezoids over the written current gave 2.66 fF and the kit's timing library lists 2.8 fF.

Fix: the bench writes the supply and input currents and integrates them with the project's trapezoid measure (`cqc.measure.power_mw`) over each window, so an offset from the operating point no longer matters.
At tt the supply current reads 10.18 uA, as the integrator had (10.18 uA), and the input capacitance 3.00 fF where the integrator had read 3.21 fF.
