# Phase push at the lock centre

The first injector pushed the phase at every pulse, even at the middle of the lock range, so the lock range was lopsided (+13.0 / −7.0 MHz at typical). The per-pulse map g(θ), the phase that each pulse takes from the tank against an identical tank left alone, had a mean of +0.10 rad at typical (a lag, hand runs at 50 steps a cycle with the tank loads as capacitors). After each pulse the tank amplitude drops by a third and its common mode rises about 29 mV, and both recover over about 1.5 ns.

An ideal conductance in place of the switch, with no gate capacitance, still lagged by 0.13 rad, so part of the push comes from the tank's own amplitude and common-mode recovery, which the injector can't remove. The rest comes from the switch's channel and its common-mode kick. An ideal complementary drive (vdd − pulse) on a 25 µm dummy channel at each tank node cut the mean from +0.100 to +0.018 rad with the 100 µm switch, and the same drive 10 ps late gave −0.020 rad with a larger restoring term.

The injector now has a 32 µm dummy on each tank node whose gate (pulse_b) is low while the pulse is high. pulse_b comes from an inverter on the pulse node in the pulse generator. The table gives the attempts at typical, 130 µm switch, 12 pulses, 50 steps a cycle.

| Attempt | Mean of g | Up / down |
|---|---|---|
| no dummies, driver scaled to the switch | +0.147 rad | 16.6 / 5.6 MHz |
| dummies, inverter 20/28 µm (pulse_b 23 ps late, half swing) | +0.128 rad | 16.0 / 6.5 MHz |
| dummies, inverter 40/40 µm (18 ps late) | +0.092 rad | 15.0 / 7.8 MHz |
| dummies, inverter 56/56 µm (16 ps late) | +0.068 rad | 13.6 / 8.5 MHz |
| NAND of the edge and the delay line (one stage early) | +0.381 rad | 34.2 / 2.8 MHz |

A complement that leads the pulse is far worse than one that lags it, so the inverter, which can only lag, is kept. The dummies add about 45 fF to each side of the tank, which lowers every band by about 1.5 %.

## The push on the lock bench's decks

On the lock bench (band 4, 100 steps a cycle, the real divider, buffer and samplers) the push at the middle of the range was +0.157 rad at typical, 17.2 MHz up and 4.75 MHz down. Hand runs of the lock bench's own decks with 9 pulses (8 map points, two harmonics), on copies of the injector and the pulse generator, split it by cause. The tank starts from the bench's kick and the first pulse comes 3 ns later, as on the bench. All figures are from the schematic, at typical unless a corner is named.

| Run | Push | Up / down |
|---|---|---|
| as the lock bench, quiet deck with both front ends holding | +0.153 rad | 17.4 / 5.2 MHz |
| quiet deck with the front ends toggling (pulse generator there, inj_en low) | +0.123 rad | 16.3 / 6.5 MHz |
| the same with the varactor tap on an ideal source at a third of vtune | +0.127 rad | 15.3 / 5.2 MHz |

The front ends hold in the lock bench's quiet deck and track for part of every cycle in its pulsed deck. That load difference is 0.030 rad of the bench's push. It is a property of the bench's reference, not of the injector, and the runs below use the toggling quiet deck. The varactor tap does not move the push.

The lag that the pulsed tank builds up against the quiet one was then read at every zero crossing between pulses, as a mean over the 8 pulses.

| Part of each reference cycle | Lag |
|---|---|
| the pulse itself, to the first zero crossing after it | −0.005 rad |
| amplitude and common-mode recovery, the next 2 ns | +0.095 rad |
| from the falling reference edge to the next pulse | +0.076 rad |

The last part was the surprise. From the falling reference edge on, the pulsed tank ran 6.4 MHz slower than the quiet one at every phase, and the lag rate stepped up within one tank cycle of that edge, before the front ends start to track. In the second half of the reference period the stop signal is low, so the 66 µm pull-down of the pulse node is off and only a 3 µm device on start_n holds the switch's gate. The tank's common-mode second harmonic then moves the gate by 45 mV peak to peak (7 mV in the first half), and the switch's 160 fF of gate no longer ties the tank's common mode to ground. The common-mode load at 12 GHz sets part of the tank frequency, so the tank ran slower for half of every cycle. In the loop this is a load switched at 250 MHz, and its correction at every pulse is part of the reference spur.

## Fix: hold the pulse node between pulses

In the change, the pulse node's small pull-down takes its gate from refn, the reference input's inverter, instead of start_n, and it is 40 µm wide. refn is high through the whole second half of the reference period and falls one stage before start_n, so the hold lets go before the driver's pull-up turns on and the two never fight. Its drain adds about 20 fF to the pulse node, which narrows the pulse by 1.0 to 2.3 ps.

| Attempt (typical) | Pulse | Push | Up / down | Lag after the falling edge |
|---|---|---|---|---|
| 0: committed pulse generator | 38.1 ps | +0.123 rad | 16.3 / 6.5 MHz | +0.076 rad |
| 1: hold 24 µm on start_n | 34.5 ps | +0.034 rad | 10.7 / 8.0 MHz | +0.015 rad |
| 2: hold 40 µm on refn | 36.4 ps | +0.040 rad | 11.6 / 8.5 MHz | +0.005 rad |

Attempt 1 fought the driver's pull-up at the start of every pulse and narrowed the pulse by 3.6 ps. Attempt 2 is the change. The table gives it at the three corners against the committed pulse generator, from the same hand decks (quiet deck with the front ends toggling). At ff the strong pulses pull the phase so far that 9 pulses visit only three phases of the map, so the ff rows come from 11 pulses and a fit with three harmonics. The lag after the falling reference edge fell from +0.036 to +0.004 rad at ss and from +0.102 to +0.012 rad at ff.

| Corner | Push | Up / down | Pulse | Quad delay |
|---|---|---|---|---|
| tt, committed | +0.123 rad | 16.3 / 6.5 MHz | 38.1 ps | 45.6 ps |
| tt, fixed | +0.040 rad | 11.6 / 8.5 MHz | 36.4 ps | 45.6 ps |
| ss, committed | +0.040 rad | 7.3 / 4.1 MHz | 52.7 ps | 57.6 ps |
| ss, fixed | +0.000 rad | 6.0 / 6.0 MHz | 50.4 ps | 58.5 ps |
| ff, committed | +0.195 rad | 29.1 / 13.6 MHz | 29.2 ps | 38.2 ps |
| ff, fixed | +0.122 rad | 22.9 / 13.2 MHz | 28.2 ps | 38.1 ps |

With the lock bench's own reference (front ends holding in the quiet deck) the typical figures are +0.068 rad and 12.9 / 7.4 MHz with the change, against +0.153 rad and 17.4 / 5.2 MHz before it. The tank frequency and swing of the quiet deck do not change, since the pulse node there is held by the stop pull-down in both versions. With the injector running, the tank no longer slows down in the second half of each reference period, so its mean frequency rises by about 3 MHz at typical.

The quad delay at ss moved from 57.6 to 58.5 ps in these runs, against a 58 ps limit, while the spacing of the two front-end gate edges stayed at 58.6 to 58.7 ps. The front ends' edges do not move; the delay read from the held voltages shifts with the map's shape. The ss quad delay sits at the limit in the committed design too, and it is the quadrature delay line, not this change, that sets it.

## What remains

At ff the pulse takes 29 % of the tank amplitude and the common mode rises 28 mV after it (at typical 15 % and 10 mV, at ss 5 % and 2 mV). The lag of the recovery that follows, +0.126 rad at ff with or without the change, is most of the remaining push. It comes from the tank's amplitude-to-phase conversion, and the injector can reduce it only by taking less energy from the tank, for example with a narrower pulse at ff. The varactor tap on an ideal source gave the same recovery lag, so it is not the tap.

The hold instants, the reference spur and the lock bench itself have not been run with the change. The committed lock bench reads the push against a quiet deck whose front ends hold, which adds about 0.03 rad at typical that belongs to the front ends' load, not to the injector.

## Bench runs with the change

The change was run in sign-off benches together with the smaller bank of tank-span-drift.md, in a private configuration. The lock bench gave +11.06 / −9.91 MHz at typical (quad delay 44.5 to 47.5 ps) and +4.53 / −7.03 MHz at ss (quad delay 55.0 to 58.4 ps), so the range is balanced at typical and lock_down is met at ss. The loop bench at typical stopped before its transistor run: the model's per-pulse map in band 7 at code 64 left a phase gap of 117 degrees (model-map-walk.md). The change is therefore not in the design yet. It enters once the model fit's walk covers the half cycle for any case, with the lock, model and loop benches run at every corner.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the bank of tank-span-drift.md, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
