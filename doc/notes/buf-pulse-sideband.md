# buf sideband under injection at ss

In lock at ss the buffer's output carries a 250 MHz sideband far above the tank's. The loop bench read -12.9 dBc on ckp - ckn against -52.4 dBc of phase-only sideband on the tank. This note gives the cause as far as it was traced and the fixes tried. No fix has been found yet, so the buffer is unchanged.

## Deck

The hand deck is the lock bench's pulsed deck (pulse generator, injector, both samplers, divider, buffer into 100 fF a side) with the extracted oscillator and bank. The ss corner is mos_ss with the wcs passives, 1.14 V and 125 °C. The band was chosen so that the quiet tank of this deck runs near 6.0 GHz, and the reference is set 0.56 MHz below the quiet tank at ss and on it at tt and ff. The run lasts 12 reference periods. Figures are read over the last 7 periods. The sideband is the larger 250 MHz line of a rectangular transform over those periods (spectrum, so AM counts), and the crossing phase is each zero crossing's distance from a straight-line fit.

| Corner | Band | Quiet tank | ckp - ckn sideband | Tank sideband | ckp - ckn phase | Tank phase | Crossing level |
|---|---|---|---|---|---|---|---|
| ss | 12 | 5.590 GHz | -31.9 dBc | -30.9 dBc | -0.09 to +0.15 rad | -0.04 to +0.04 rad | 0.34 to 0.82 V |
| ss | 2 | 6.019 GHz | -12.2 dBc | -36.9 dBc | -0.31 to +0.63 rad | -0.03 to +0.03 rad | 0.01 to 1.13 V |
| tt | 15 | 5.633 GHz | -34.0 dBc | -32.6 dBc | -0.08 to +0.07 rad | -0.08 to +0.06 rad | 0.54 to 0.66 V |
| tt | 6 | 5.991 GHz | -34.7 dBc | -31.7 dBc | -0.08 to +0.14 rad | -0.07 to +0.14 rad | 0.54 to 0.63 V |
| ff | 10 | 5.979 GHz | -52.5 dBc | -42.9 dBc | -0.05 to +0.03 rad | -0.05 to +0.03 rad | 0.59 to 0.71 V |

At ss near 6.0 GHz the deck shows what the loop bench showed: both outputs swing rail to rail, the crossing level runs from 0.01 to 1.13 V within each reference period and the output phase moves by up to 0.6 rad while the tank's moves by 0.03 rad. At tt and ff the buffer adds nothing that the tank does not carry. The tank has not fully settled in 12 periods at tt, so its own sideband there is high. At 5.6 GHz the ss buffer has more gain margin and the fault is much smaller.

## Cause

The nodes read in the ss run at 6.0 GHz, as cycle means over one tank period, are these.

| Node | Cycle-mean range | Shape after each pulse |
|---|---|---|
| vbn | 0.482 V | flat, so the bias line shared with the divider is not the cause |
| tail of the input pair | 0.158 to 0.163 V | small |
| pair gates (common mode) | 0.834 to 0.845 V | the tank's kick through the 40 fF couplings |
| pair outputs (common mode) | 0.692 to 0.698 V | small |
| second gain stage outputs (common mode) | 0.649 to 0.667 V | steps 15 mV up at the pulse, back within 3 tank cycles |
| first inverter inputs (common mode) | 0.547 to 0.564 V | follows the second gain stage through its coupling |
| fourth inverter inputs (common mode) | 0.455 to 0.600 V | rises 75 mV over about 1 ns, then takes about 2 ns to return |

The supply is an ideal source in this deck, so it was not tested. The tank's envelope rises 5 % at the pulse (0.326 to 0.344 V peak) and its common mode by 6 mV.

Each pulse therefore leaves a common-mode step of about 15 mV at the outputs of the two pseudo-differential gain stages, which have no tail and pass common mode with the same gain as the difference. The inverter chain after them has no common-mode rejection either, and at ss its inverters do not limit, so the step grows through the first three inverters as a duty shift of the same sign on both sides. The fourth inverter's AC coupling then carries that shift onto its input as a common-mode offset of up to 75 mV, which its 15 kohm self-bias removes only over about 2 ns. While it lasts, ckp and ckn switch at different times, so they cross anywhere from the bottom rail to the top one and the phase of ckp - ckn moves with the offset. That matches the 2 ns pattern the loop bench showed after each pulse. At tt and ff, where the inverters limit, the same input moves by only 26 mV and 23 mV.

The free-running buf bench has no pulse, so no step, and it meets its rows at every corner.

## Attempts

Cross-coupled inverter pairs between the two sides of the chain were tried as a common-mode load, each side's keeper driven from the other side. Strong keepers make the chain latch, and weak ones leave the offset as it was.

| Attempt | Keepers (NMOS / PMOS width) | ss sideband | ss crossing level | Result |
|---|---|---|---|---|
| none | | -12.2 dBc | 0.01 to 1.13 V | |
| a | first inverter outputs 1.0 / 1.5 µm, third 1.6 / 2.4 µm | | | latches, strongest line at 394 MHz |
| b | third inverter outputs 2.0 / 3.0 µm, fourth 3.2 / 4.8 µm | | | latches, strongest line at 502 MHz |
| c | third inverter outputs 0.6 / 0.9 µm | -13.7 dBc | 0.01 to 1.13 V | no change |
| d | first 0.5 / 0.75 µm, third 0.6 / 0.9 µm | -11.6 dBc | 0.00 to 1.14 V | no change |
| e | third inverter outputs 1.2 / 1.8 µm | -14.3 dBc | 0.01 to 1.12 V | offset 0.485 to 0.581 V, little change |

A faster recentring at the fourth inverter was tried too (attempt f: its feedback resistors at 5 kohm in place of 15 kohm). On the deck at ss the sideband only moved to -16.2 dBc, the crossing level still ran from 0.02 to 1.10 V and the phase from -0.29 to +0.34 rad. The larger load of the feedback on the stage also cost swing, and the buf bench at ss then read 88.9 % against its 90 % row, so it was not kept.

The fix should instead stop the step where it starts. Tails on the two gain stages would hold their common mode as the tailed pair does, at the cost of the headroom that sets the ss swing, and a common-mode feedback at the fourth inverter's input would remove the offset that the self-bias now removes slowly. Neither was simulated.
