# Logic registers

The register block is an APB-style port on clk_ref with 8-bit byte addresses and 16-bit data. pready is tied high, so every transfer takes its setup and access cycles and no more. A write lands at the end of the access phase. Read data is registered in the setup phase and held through the access phase. Unused bits and addresses read 0, and prdata is 0 in reset.

The reset values lock the loop with no write. The co-simulation wrapper holds the port idle, so every deck runs on them.

| Address | Field | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | enable | 0 | 1 | 0 returns the sequencer to its start step (divider held, mid codes, bias_en low) |
| 0x00 | preset_use | 1 | 1 | 1 lets the preset_en pin choose the preset start |
| 0x04 | target | 5:0 | 8 | TDC code at lock, subtracted from every code |
| 0x08 | kp_mantissa | 7:0 | 116 | proportional gain mantissa |
| 0x08 | kp_shift | 12:8 | 10 | proportional gain is kp_mantissa / 2^kp_shift |
| 0x0C | ki_mantissa | 7:0 | 130 | integral gain mantissa |
| 0x0C | ki_shift | 12:8 | 9 | integral gain is ki_mantissa / 2^ki_shift |
| 0x10 | acquire_timeout | 15:0 | 1024 | reference cycles of acquire before cal_fail |
| 0x20 | state | 3:0 | 0 | sequencer state (read only, codes below) |
| 0x20 | lock | 4 | 0 | lock output (read only) |
| 0x20 | cal_fail | 5 | 0 | calibration failed (read only) |
| 0x20 | acquiring | 6 | 0 | acquire or KDCO estimate in progress, hop counts from acquire included (read only) |
| 0x20 | hops | 9:7 | 0 | coarse hops since the start or since lock was last held (read only) |
| 0x24 | coarse | 5:0 | 32 | coarse code (read only) |
| 0x24 | fine_units | 13:8 | 32 | integer part of the integrator (read only) |
| 0x28 | period_codes | 5:0 | 24 | rounded mode-1 mean less the target (read only) |
| 0x2C | norm | 12:0 | 2731 | round(2^16 / period_codes) (read only) |
| 0x30 | gain_scale | 3:0 | 0 | measured KDCO scale in quarter octaves, two's complement, -4 to 4 (read only) |
| 0x30 | kdco_rejected | 4 | 0 | the last KDCO reading was saturated or not positive (read only) |
| 0x30 | kdco_done | 5 | 0 | the KDCO estimate has run (read only) |
| 0x34 | last_count | 11:0 | 0 | ckr edges in the last search or hop window (read only) |

The gains act on the phase word (code − target) × norm. The proportional step is (code − target) × kp_mantissa × norm / 2^kp_shift in fine-word LSBs (1/256 unit), and the integral step the same with ki in integrator LSBs (1/65536 unit). The logic holds each gain per code with 6 fractional bits, so a step can come out one LSB below the exact product, and the gain per code is clamped at 2^11 LSBs. A gain scale k multiplies both gains by 2^(k/4), as a mantissa of 128, 152, 181 or 215 over 128 and a shift of k >> 2. Acquire and track run at the same gains. A written gain, a new norm or a new scale reaches the filter within 40 reference cycles, all of it on one edge.

| State code | Step |
|---|---|
| 0 | start |
| 1 | band search |
| 2 | restart |
| 3 | normalise |
| 4 | acquire |
| 5 | KDCO estimate |
| 6 | track |
| 7 | hop count |
| 8 | fail |
