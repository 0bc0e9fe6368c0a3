# Offset with the pilot reference on, attempt 2: larger input devices

The input diode, its copies and the dummy were made 8/8, which brought the copy error sigma from 1.47% to 1.09%.

Result, `signoff sim signoff/wacmul.toml top core_dc core_thd core_ac` on the extracted core: the pilot offset fell to 0.79 nA at worst, with 2 of 15 samples above 0.5 nA, so the row was still missed. The input node's own pole, read in `core_ac` at typical with the bench's 0.2 pF source capacitance taken off, fell from 1.11 MHz to 0.69 MHz, below the 1 MHz that every diode node is held to for the bandwidth and THD rows. The change was not kept. Matching the copies well enough for 0.5 nA at every sample by area alone would need several times this area and would lower the pole further.
