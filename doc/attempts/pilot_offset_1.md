# Offset with the pilot reference on, attempt 1: T output copies and input copies matched by size

The offset with the pilot reference on comes from the square of the always-present reference on IN2, b²/(4·IB), which reaches the output through two paths (squarers 2 and 3) whose gains differ under mismatch. The T output copies were matched to 2% and the input devices, their copies and the dummy were made nfet_01v8 6/6, which gave a copy error sigma of 1.47% in forty mismatch pairs at 200 nA.

Result on the extracted core, `signoff run signoff/wacmul.toml` (top, five samples at each corner): 0.90 nA at worst, at slow, with 4 of 15 samples above the 0.5 nA row. The nominal runs read 0.003 to 0.009 nA, so the offset is mismatch alone.
