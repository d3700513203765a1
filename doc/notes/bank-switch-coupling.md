# Bank switches coupled top to the off units

## Failure
The first drawing of the banks interleaved the bits' units over both rows about the array's centre and joined each bit by a met3 bus that ran under the whole array. The five buses (top and u0 to u3) were stacked 0.7 µm apart over the switch row, and each switch contact was joined n to p by a met1 column across a 2 µm middle that held the buses' met2 lines.

`signoff extract signoff/ota1.toml bank2` gave these couplings between the bank's inner nets.

| nets | coupling (fF) |
|---|---|
| top to u0, u1, u2, u3 | 0.9, 5.7, 6.6, 5.2 |
| u2 to u3 | 7.9 |
| u0 to u1 | 5.3 |

While a bit is off, its unit node floats, so its coupling to top, or to a unit net that is on, lies in series with the bit's capacitors and is counted as part of the bank. The error is different for each bit, so the 16 codes would no longer be uniform. For bank2 the bit 1 step would have been about a fifth short (estimated from the couplings). About 0.9 fF of each top-to-unit figure came from each pair of facing contact columns, and most of the rest from the parallel buses.

## Fix
Each bit's units now stand in adjacent columns (bit 3 in four, bit 2 in two, bit 1 in one, bit 0 beside the dummy), with the bit's switch fingers centred under them. A bit's unit line is met2 over the p row and spans only its own columns, and top is met2 over the n row, 1.3 µm from the unit lines. The middle between the n and p rows is 0.7 µm, so the contact columns run little beyond the diffusion. After the change the couplings are these.

| nets | bank1 (fF) | bank2 (fF) |
|---|---|---|
| top to u0, u1, u2, u3 | 0.62, 0.86, 1.69, 3.70 | 0.61, 0.84, 1.62, 3.47 |
| between unit nets | 0.48 to 0.68 | 0.50 to 0.64 |

The top-to-unit coupling is now about 0.43 fF per switch finger, so it grows with the bit as the units do and scales every step alike.
