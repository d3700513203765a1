# Modulator transients at the default reltol

## Failure
CI on commit bd55d7d did not end within its 120 minutes. On the same machine, mod_dc at tt took 17.5 minutes with one other run beside it, where the CI run on commit 197e431 had recorded 8.6 minutes with eight; the commit before the retimer's late-edge repair took as long (17.2 minutes), so the machine, not the circuit, had slowed. Eight runs of the same 60 ns transient side by side each took 1.6 times as long as one alone. At that speed the transistor transients of the models configuration alone (about 37 us of modulator time over its benches and corners, the agree bench's mod_dc and mod_reset among them) needed over 90 minutes on eight cores.

## Cause
Two parts of each modulator run cost more than they had to.

1. The bank trim search set each of its sixteen codes through `alterparam` and `reset`, and every reset expands the whole deck again, with every leaf cell extracted about 9 s. Of a mod_dc run's first 20 ns, 153 of 167 s went to the search and 13 to the transient.
2. The modulator transients ran at reltol 1e-4, the value that the block benches need (the comparator near its threshold, the loop-gain and noise runs), on ngspice's default sparse solver. A 60 ns mod_dc transient took 41.7 s at 1e-4, 28.5 s at 3e-4 and 23.8 s at 1e-3 (2155, 1717 and 1470 accepted steps); a maximum step of 100 or 200 ps in place of 50 ps saved 15%. At 1e-3 the KLU solver took 24.7 s against 33.2 s for the same 1470 steps, run beside it, its node voltages within 2 uV of the other's.
3. mod_start's 1 us supply ramp, with the clock still, was held to the 50 ps default step limit (the print step): 20000 steps where 1000 serve, about 9 of its 21 minutes.
4. The agree bench ran mod_reset and a second model comparison from reset beside the row's mod_dc run, a diagnostic that no row reads, at about a third of the bench's time; and the models configuration ran six jobs, so two cores idled for the last 45 minutes of the CI run on d917022, once the analog configurations were done.

## Fix
The search sets each code by altering the gains of the bit pins' sources, which needs no reset; the chosen codes go back through the parameters with one reset, which also restores the corner's temperature. The trim bench gives the same codes and residuals as before at tt, slow_cold and fast_hot, and a mod_dc run's first 20 ns take 58 s in place of 167.

The modulator benches set reltol to 1e-3, ngspice's default, in the deck they share; the block benches keep 1e-4. mod_dc against the same run at 1e-4 (`signoff sim` with every leaf cell extracted):

| | tt, 1e-4 | tt, 1e-3 | slow_cold, 1e-4 | slow_cold, 1e-3 |
|---|---|---|---|---|
| bitstream mean | 0.24219 | 0.24219 | 0.25 | 0.25 |
| y1 differential rms, mV | 104.29 | 104.27 | 137.62 | 137.07 |
| supply power, mW | 1.7950 | 1.7953 | 0.5974 | 0.5984 |
| reference power, mW | 0.0607 | 0.0832 | 0.0465 | 0.0515 |

The reference power sums the magnitude of each reference's instantaneous power, so the looser steps' ringing in the reference currents adds to it; the power row reads up to 1.2% higher, on the safe side of its limit. The agreement row moves too, as any change of the steps moves it (its miss is chaotic, note "Model against transistors at slow_cold after the retimer repairs"): from the same model parameters, 16.29% at 1e-4 against 19.23% at 1e-3 at slow_cold, and 18.04 against 18.05% at fast_hot.

The modulator benches also run on KLU (the block benches keep the default solver, because KLU breaks .noise), mod_start's transient takes steps of up to 1 ns (its ramp then takes 16 s), the comparison from reset moved out of CI to its own bench (`make agree_reset CORNER=...`), and the models configuration takes eight jobs in CI.

With every change, the CI run on 1d0c778 took 94 minutes with two other transistor runs beside it for its whole length (70 minutes for the models configuration's rows, 19 for its faults). Its figures match the run on d917022 except start-up at slow_cold, 303 ns against 267 ns, which mod_start's longer steps moved.
