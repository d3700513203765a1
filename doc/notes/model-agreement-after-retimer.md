# Model against transistors at slow_cold after the retimer repairs

## Failure
The agreement row compares the first integrator's differential RMS swing over cycles 32 to 288 of mod_dc (+0.25 FS) with the model's over the same cycles, the model taking up the transistors' node voltages and DAC bit at cycle 32 (note "Model against the transistors: the window starts inside a recovery"). At slow_cold it read 0.15% in the CI run on 9a19134, 10.18% after the retimer's master on q alone decided (CI run on 197e431) and 16.33% after qm1 was given one load (agree at slow_cold alone on a027ef0). At fast_hot it read 7.10% on 197e431 and reads 18.04% on the present retimer (mod_dc at fast_hot at reltol 1e-4 on d917022, compared offline with the model parameters of the CI run on d917022). tt reads 1.59% (CI run on d917022).

## What the runs show
Read from the slow_cold agree record on a027ef0 and from a 200 ns mod_dc run at slow_cold with the DAC and clock nodes saved, by scripts kept outside the project.

- From the hand-over the model takes the transistors' decisions for 13 cycles at slow_cold, 16 at tt and 6 at fast_hot, then the patterns part. At slow_cold the first decision that differs is at cycle 45, where the model's y2 stands 30 mV higher (364 against 334 mV). Over cycles 33 to 36, with y2 near -0.5 V, the model's y2 steps are 5 to 17 mV larger; from y2 near zero on they match within 2 mV.
- In the cycles whose DAC switches, the model's y1 step is 16 to 22 mV smaller than the transistors'. clkq, the comparator's clock, rises 145 ps after the clock source's edge starts at slow_cold (114 ps at tt, 99 ps at fast_hot, read from quant), and the DAC crosses zero 2420 ps after it, 2275 ps after clkq against the model's 2244.5 ps. The model's cycles start at its comparator's edge, while the hand-over reads the state where the source's edge starts.
- From a start in reset, with both integrators empty, model and transistors agree within 2.0% at slow_cold (agree on a027ef0; now `make agree_reset`).
- Once the patterns part, the figure depends on which pattern each loop falls into. From the same hand-over, changes of a few percent in one parameter of the model move it anywhere between 0.4 and 17%, and a change of the transistor run's step control alone (reltol 1e-4 to 1e-3) moves it from 16.29 to 19.23% at slow_cold.

## Attempts
Each on the model alone, run from the hand-over of a recorded transistor run.

1. The DAC delay raised by 50 to 300 ps in steps of 50 (slow_cold record on a027ef0): 18.5, 17.8, 11.9, 12.1, 14.2 and 12.6%. At +200 ps the switching cycles' y1 steps match within 4 mV, but the patterns still part at cycle 45.
2. The comparator's clock delay: quant printed the time from the source's edge to clkq's rise, and the model ran on from the hand-over to its comparator's edge before its first decision. slow_cold 16.29 to 10.23% (the reltol 1e-4 record), 19.23 to 12.58% (the CI record on d917022), tt 1.59 to 6.54%, fast_hot 18.05 to 18.39%, and the patterns part at the same cycles as before. Left out: it mends no corner and moves two the wrong way.
3. The second integrator's capacitances: a least-squares fit of the charge through R_2 against the steps of y2 - vg2 and of vg2 over cycles 33 to 288 of the slow_cold record gives 185 fF across the bank (the model's 193) and 800 fF at the virtual ground (the model's 289, OTA2's bare input). With the model's virtual-ground capacitance doubled the row read 1.5%, at 2.8 times 2.9%, and with attempt 2 as well 15.0 and 0.4%. Not taken: nothing drawn at that node accounts for another 500 fF (the extracted netlists put about 13 fF in bank2 beside its plates and its switches' junctions, 1 fF in resistor2, and the floorplan 6 to 8 fF of wiring), and the spread of the figure from one change to the next points at no cause.

## State
The row stands in signoff/pending as unmet at slow_cold and fast_hot with its figures from the CI run. No model change was kept; the model's SNDR rows are as before.
