# SPUD models

## The design

SPUD's model layer predicts what an ideal-switch channel does before any deck runs. It solves the charge balance of the flipping capacitors, builds one period of the ideal output staircase, and from that staircase gives the supply charge of both drive modes, the published efficiency and the start state of the transducer's motional branch. The drive bench of the channel will hold each of these figures against the simulated channel.

The models live in the `spud` package.

| module | contents |
|---|---|
| spud/spec.py | reads spec/channel.toml, and takes the channel's sizes from design/sizing.toml |
| spud/models.py | charge balance, ideal waveforms, BVD start state, efficiency, supply charge |
| spud/symbolic.py | the same charge balance solved with sympy, for the tests |
| spud/plot.py | the staircase plot of `spud model --plot` |

## Normal use

`spud model` reads the drive frequency, n, the supply range and the BVD load from spec/channel.toml. It takes the flipping capacitors from the `[adiabatic_channel]` table of design/sizing.toml, or from `--x` (Cf over CP) or `--cf` (farads, in SPICE notation such as 40p). The step time comes from the same table or from `--step`. VDD is the middle of the specified range unless `--vdd` gives it. `python3 -m spud model` does the same from the repository root.

The command prints one `name = value` line per figure.

| name | meaning | unit |
|---|---|---|
| vdd_v | supply of the run | V |
| x_1 to x_n | Cf_i over the capacitance the moving output sees | |
| vflip_ratio, vflip_v | load voltage after the last charge step, over VDD and in volts | , V |
| capacitor_i_discharge_ratio | capacitor i after discharge step i, over VDD | |
| capacitor_i_charge_ratio | capacitor i after charge step i, over VDD | |
| settling_factor | factor by which an error in the capacitor voltages shrinks per half period | |
| beta | R over the motional impedance at the drive frequency | |
| fundamental_recycling, fundamental_classd | fundamental of each mode's output over that of a square wave | |
| charge_recycling_pc, charge_classd_pc | supply charge per period | pC |
| motional_charge_recycling_pc, motional_charge_classd_pc | the part of it that R takes | pC |
| charge_ratio | recycling supply charge over class-D supply charge | |
| efficiency_published, efficiency_classd | equations 4 and 33 of the article | |
| efficiency_supply_recycling, efficiency_supply_classd | motional charge over supply charge | |
| ls_current_*_a, cs_voltage_*_v | BVD start state of each mode | A, V |

`--plot FILE.png` draws one period of the ideal staircase for OUTP and OUTN. Three options add what the ideal channel leaves out. `--output-parasitic` and `--ground-cap` each give a capacitance from every output to VSS, and the model adds them. `--switch-charge` gives the charge a flip switch takes per use, once for all capacitors or once for each.

## Charge balance

We follow the journal article on the RF-ultrasound relay, Appendix A, section A, equations 8 to 15. With the load at VDD, capacitor i takes charge off it in discharge step i. After the short, the capacitors hand it back from n down to 1. In steady state the voltage a capacitor keeps after its charge step is the one it starts its next discharge with, which closes the 2n linear equations. SPUD solves them with numpy for any n and any x_1 to x_n. Vflip/VDD is the voltage of capacitor 1 after its charge step.

Our channel references every capacitor to VSS and holds the other output at VSS, so the moving output sees CP and the equations hold on magnitudes as they stand. A capacitance from each output to VSS adds to CP in every step, so SPUD divides Cf by CP plus that capacitance.

A switch that takes charge from its node each time it is used adds a loss term to each equation. SPUD takes that charge from the shared node of the step, over the moving output's capacitance times VDD.

With x = 1 and n = 4 the capacitors settle at 0.8333, 0.6667, 0.5 and 0.3333 of VDD after discharge and at 0.6667, 0.5, 0.3333 and 0.1667 after charge, and Vflip/VDD is 0.6667. With equal x the solution reduces to nx/(1 + (n + 1)x). With unequal x, Vflip/VDD does not depend on the order of the capacitors (0.6774 for 0.5, 1, 1.5, 2 in any order), while the voltages in between do.

The half-period map from one set of capacitor voltages to the next is affine. Its largest eigenvalue is the settling factor, 0.6344 at x = 1, which is the 0.63 per half period of the plan. The drive bench can take its number of periods from it.

## Ideal waveforms

A period starts at the rising edge of plateau +. Each of the 2n + 1 staircase levels (n discharge steps, the short, n charge steps) lasts one step time, and the plateau takes the rest of the half period. With 12 ns steps at 850 kHz the plateau is 480.2 ns. A step time that leaves no plateau is an error. Class-D is a square wave with its edges at 0 and half a period, because the bench's 2 ns dead time moves the fundamental by less than a degree.

SPUD takes the complex amplitude of every harmonic from the exact piecewise-constant differential output. The staircase's fundamental is 0.9827 of a square wave's at x = 1 with 12 ns steps.

## Supply charge

Per period, the supply tops each output up from Vflip to VDD in the recycling mode and lifts it from −VDD to VDD across CP in class-D.

- recycling: 2(CP + Cg)·VDD(1 − Vflip/VDD) + Qm
- class-D: (4CP + 2Cg)·VDD + Qm
- motional charge: Qm = 8VDD·s²/(π²Rf), with s = β times the mode's fundamental fraction

Cg is the capacitance from each output to VSS. Qm is the energy that R takes per period at the fundamental, divided by VDD.

The model leaves out any charge that the switches and their drivers draw from VDD, such as the flip switch's boost recharge, so its charge ratio is a lower bound for a channel with real switches.

The figures below are what `spud model --x 1 1 1 1` prints at 1.8 V on the locked load with 12 ns steps.

| figure | value |
|---|---|
| charge_recycling_pc | 118.837 |
| charge_classd_pc | 361.355 |
| motional_charge_recycling_pc | 70.837 |
| motional_charge_classd_pc | 73.355 |
| charge_ratio | 0.3289 |
| efficiency_supply_recycling | 0.5961 |
| efficiency_supply_classd | 0.2030 |

The plan's ideal-switch benches gave a charge ratio of 0.325 to 0.33 and an efficiency of 0.592, so the model sits at the top of that range. A second calculation in the tests counts the motional current only while a plateau connects the supply, with every odd harmonic to the 99th. It gives 69.10 pC in the recycling mode, 2.4% below the energy form, because part of the motional current flows during the staircase and comes from the capacitors. In class-D it gives 73.44 pC, within 0.1%. With the plateau form the charge ratio would be 0.324.

## Published efficiency

efficiency_published is equation 4 of the article, with β from equation 5 and a from equation 6. efficiency_classd is equation 33. For the rise time of equation 6 we take 2n + 2 step times, because the staircase has 2n + 2 edges one step apart. The sinc of that rise time is within 0.5% of the staircase's exact fundamental at x = 1.

Both equations take CP alone, as published, while Vflip includes any capacitance from the outputs to VSS. On the locked load at 1.8 V and x = 1, equation 4 gives 0.8158 and equation 33 gives 0.2030. SPUD's supply-charge efficiency is 0.5961 in the recycling mode and equal to equation 33 in class-D. The two recycling figures differ because equation 4 counts only 2CP(VDD − Vflip)²f for recharging the load. The supply delivers the top-up charge at VDD, and the staircase and the short dissipate the rest. The stretch row efficiency_vs_equation should therefore read about 27% and stay unmet, as the plan expects.

## BVD start state

The motional branch runs R, LS and CS in series from OUTP to OUTN. SPUD sums the steady-state current and CS voltage at the start of a period over the odd harmonics of the ideal output up to the 999th. The current is positive from OUTP into R, which is the sense of `LS a b ... ic=` with a on the R side. The CS voltage is its OUTP side less its OUTN side. The state belongs to the start of plateau +, so the drive bench must start its period there, or the load starts out of phase.

The fundamental alone leaves the class-D current about 6% of its amplitude off the periodic state, and the branch loses such an error by only one e-fold in 1.27 periods. The tests drive the bare branch in ngspice with the ideal waveform from SPUD's state and require the state to come back within 0.5% of its amplitude after two periods in each mode.

| figure at 1.8 V, x = 1 | recycling | class-D |
|---|---|---|
| LS current | 23.55 µA | −6.09 µA |
| CS voltage | −8.769 V | −9.180 V |

## Switch charge

The flip switch takes charge from CAP and OUT on every use, mostly to lift its boost domain to CAP, and its resistance bench prints it as use_charge_pc. We ran that bench on the schematic (`signoff sim signoff/flip_switch.toml resistance --schematic`) at tt, ss_low, ff_low and ss_high. It read 0.57 to 1.08 pC per use, and 0.725 pC at ss_low, −40 C, 1.62 V.

That charge costs more Vflip than its size suggests, because a loss early in the staircase comes back smaller in every later step. At 1.62 V with x = 1, SPUD gives the Vflip/VDD below.

| flip switches that take 0.725 pC per use | vflip_ratio | charge_ratio |
|---|---|---|
| none | 0.6667 | 0.3289 |
| capacitors 2 and 3 | 0.6443 | 0.3374 |
| all four | 0.6219 | 0.3460 |

The largest figure at 1.62 V, 0.937 pC at ss_high and −40 C, gives 0.6378 on capacitors 2 and 3. This is one more reason to give capacitors 1 and 4 a plain pfet and nfet, as the plan allows. The drive bench will show the loss together with the rest.

## Where SPUD departs from the article

- Equations 8 to 15 are followed as written. The loss term per switch use and the capacitance from each output to VSS are our additions.
- Equation 17 says that x_1 to x_n all contribute the same. That holds for Vflip only, and the capacitor voltages between the steps depend on the order.
- Equations 18 and 19 approximate the staircase by a trapezoid. SPUD uses the trapezoid only inside equation 4 and takes the exact fundamental everywhere else.
- The article chooses "a = tperiod/4", which is not a ratio. SPUD computes a from equation 6 with the rise time of 2n + 2 steps.
- Equations 20 and 21 count 2CP(VDD − V1)²f for recharging the load, while equations 30 and 31 count the whole supply energy in class-D. SPUD's supply-charge model counts the charge the supply delivers, 2CP(VDD − V1) per period, at VDD in both modes, and keeps equation 4 only as the published figure. With that term in place of (1 − Vflip/VDD)², equation 4 gives 0.5961, SPUD's supply-charge efficiency.
- Equation 24 gives the power that R takes at the fundamental. SPUD turns it into a charge per period by dividing by VDD and f.
- Equations 29 to 33 are followed, and SPUD's supply-charge efficiency in class-D equals equation 33.
