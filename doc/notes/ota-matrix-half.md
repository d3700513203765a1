# OTA matrix half

One half of each OTA is an inverter built as a four-by-four series-parallel matrix. Four parallel strings of four series nfet_01v8_lvt pull the output down and four strings of four pfet_01v8_lvt pull it up, with every gate on the half's input and L = 0.35 µm throughout. The matrix behaves like one inverter of the same W/L with four times the channel length, so it keeps the drive of a short device and gains the output resistance of a long one.

## Measurement

The half was simulated alone, with its sources on the rails (no header or footer), bodies on the rails and junction areas given. A `.dc` sweep of the input with the output free gives the trip point, where the output equals the input, and the voltage gain there. A second copy has its output held at the trip point by a source. Its input is stepped by ±1 mV around the trip point for gm, its supply current is read at the trip point, and an `.ac` run at 1 MHz gives the input capacitance from the imaginary part of the input admittance, with the output at AC ground.

These runs were made with ngspice 45 on a deck kept outside the repository, loading the same model sections that `signoff sim` loads at each corner (fet, resistor and capacitor parameter files, temperature and supply of tt, slow_cold and fast_hot). They are schematic runs.

## Results

Unit half (n 1 µm, p 1.85 µm), measured before sizing:

| corner | trip point (V) | trip − VDD/2 (mV) | gain at trip | gm (mS) | current (µA) | C_in (fF) |
|---|---|---|---|---|---|---|
| tt | 0.902 | +2 | 62.7 | 0.358 | 38.8 | 91 |
| slow_cold | 0.792 | −18 | 101.7 | 0.208 | 11.4 | 80 |
| fast_hot | 1.007 | +17 | 40.1 | 0.450 | 72.4 | 95 |

OTA1 half (n 7 µm, p 15 µm):

| corner | trip point (V) | trip − VDD/2 (mV) | gain at trip | gm (mS) | current (µA) | C_in (fF) |
|---|---|---|---|---|---|---|
| tt | 0.900 | 0 | 55.4 | 3.01 | 331 | 704 |
| slow_cold | 0.774 | −36 | 94.3 | 1.89 | 102 | 603 |
| fast_hot | 1.023 | +33 | 38.3 | 3.57 | 588 | 739 |

OTA2 half (n 3.5 µm, p 7 µm):

| corner | trip point (V) | trip − VDD/2 (mV) | gain at trip | gm (mS) | current (µA) | C_in (fF) |
|---|---|---|---|---|---|---|
| tt | 0.899 | −1 | 56.4 | 1.42 | 154 | 336 |
| slow_cold | 0.776 | −34 | 95.0 | 0.87 | 46 | 288 |
| fast_hot | 1.018 | +28 | 39.4 | 1.71 | 279 | 352 |

## Observations

The n-to-p width ratio that centres the trip point at tt is not constant with width. At 1 µm a ratio of 1.85 is enough, while at 7 µm the same ratio leaves the trip point 16 mV low and 2.14 is needed, because the models are binned by width.

Across corners the trip point moves by about 250 mV in absolute terms, but mostly with the supply. Relative to VDD/2 it moves by −36 mV at slow_cold and +33 mV at fast_hot, which is what the CMFB must correct through the header and footer.

An inverter sized at tt keeps 63% of its gm and 31% of its current at slow_cold. This is why the OTAs are sized at slow_cold and the header and footer limit the current at the other corners. Inside the OTA, with the header and footer in place and the CMFB setting them, OTA1 gives 1.38 mS per side at slow_cold and 2.54 mS at tt (ota1_ac, schematic).

The input capacitance is mostly gate area. At about 0.7 pF per side OTA1 sits in the middle of its 0.5 to 0.9 pF range, so β1 is near 0.42 at the typical code.
