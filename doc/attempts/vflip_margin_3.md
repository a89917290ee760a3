# Vflip margin, third attempt

## What we tried

XHOLD's drain junction is the largest capacitance on the boost bottom plate of the extracted cell. A narrower XHOLD lightens the boost domain, so that the lift is faster and takes less charge, and it leaves room for a narrower XTRACK. We drew each cell below on a copy of the tree, extracted it with resistance, and ran the resistance and stress benches outside signoff on the extracted netlist. Every cell has the long-off pfets at 0.18 µm, XPASS 14.4 µm, XCOPY_P 2.5 µm, XSLOW_P 1.1 µm and XDELAY 4.2 µm.

| XHOLD | XTRACK | XCLEAR | XSHORT_N | charge per use, ss_low, −40 C, 1.62 V | turn_on there | stress_peak, ss_low and ss_high, −40 C, 1.98 V |
|---|---|---|---|---|---|---|
| 40 µm | 3.0 µm | 1.5 µm | 4 µm | 0.779 pC | 2.959 ns | 2.034 V, 2.033 V |
| 30 µm | 3.0 µm | 1.5 µm | 4 µm | 0.743 pC | 2.851 ns | 2.033 V, 2.038 V |
| 30 µm | 3.0 µm | 1.5 µm | 3 µm | 0.742 pC | 2.851 ns | 2.033 V, 2.029 V |
| 30 µm | 2.5 µm | 1.5 µm | 3 µm | 0.712 pC | 2.940 ns | 2.033 V, 2.029 V |
| 30 µm | 2.5 µm | 1.2 µm | 3 µm | 0.686 pC | 2.941 ns | 2.033 V, 2.030 V |
| 30 µm | 2.2 µm | 1.5 µm | 3 µm, XCOPY_P 2 µm | 0.637 pC | 3.197 ns | 2.033 V, 2.026 V |

With XHOLD at 30 µm the boost domain rises sooner, and the kick of EN_BAR_SHORT's falling edge on STACK_UPPER gave XCASCODE 2.038 V at ss_high, −40 C, 1.98 V. A 3 µm XSHORT_N slows that edge and took it to 2.029 V.

XHOLD at 25 µm does not fit the layout generator's plan, which stops with "BOOST_TOP meets XCOUPLE on metal4".

## What we learned

The cell with XHOLD 30 µm, XTRACK 2.5 µm and XCLEAR 1.2 µm keeps the turn_on margin of the cell before the change and takes 0.14 pC less per use extracted. We took it. XTRACK at 2.2 µm fails turn_on by 0.2 ns.

In the channel on the schematic that cell reads 0.6171 at sf_low, −40 C, 1.62 V, against the aim of 0.625. The extracted turn_on row of 3 ns binds XTRACK's width, the goal of 2.034 V on the cell's instantaneous stress binds the hold, and the layout binds XHOLD. The remaining margin belongs to the optimiser of issue 24, which can trade the main switch's width and the boost ratio against the charge per use.
