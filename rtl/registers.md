# Registers of slice_logic

Each die has 64 byte-wide registers on the word clock. A write takes effect at the clk_i edge
where reg_we_i is 1. Reads are registered, so reg_rdata_o shows the register that reg_addr_i
named in the previous cycle. Unused addresses and bits read 0, and writes to read-only registers
are ignored. Every register returns to its reset value with rst_ni.

The presets (restore code, default codes, PRBS seed) are read by the sequencer when it needs
them, so the host writes them during clock detect, which lasts 100 word cycles after reset, or
sets `hold` first and clears it when done.

The master_i strap is not a register. It is 1 on die L, which sends PRBS7 x^7 + x^6 + 1 and
checks x^7 + x^3 + 1, and 0 on die R, which does the reverse. User words are scrambled with the
sender's polynomial.

## Configuration

| Address | Name | Reset | Bits |
|---|---|---|---|
| 0x00 | CONTROL | 0x00 | 0 `hold`: training waits in clock detect with its time-out stopped; 1 `fast_force`: fast clamp leg on; 2 `fast_start`: fast leg on during PRBS start only; 3 `polarity_n`, 4 `polarity_p`: sign 0 lowers instead of raises the threshold of that slicer kind |
| 0x01 | RESTORE_CODE | 50 | 5:0 RefL code in reset, clock detect, restore, and in calibration after an error |
| 0x02 | REFH_DEFAULT | 28 | 5:0 RefH code for calibration and the coarse phase, start of the reference scan |
| 0x03 | REFL_DEFAULT | 28 | 5:0 the same for RefL |
| 0x04 | DELAY_DEFAULT | 8 | 3:0 delay code until the coarse phase |
| 0x05 | PRBS_SEED | 0x7F | 6:0 start state of the transmit PRBS7, to be different on neighbouring lanes. A seed of 0 loads as 0x7F |
| 0x06 | SETTLE | 11 | word cycles for the ladder to settle after a code change, before the drain |
| 0x07 | COARSE_LIMIT | 40 | most errors allowed at the best coarse phase, out of 128 self-synchronised comparisons |
| 0x08 | PASS_LIMIT | 0 | most errors a class may have at a passing reference or phase point |
| 0x09 | PRBS_HOLD | 170 | PRBS7 time after PRBS start before the marker words, in units of 32 word cycles |
| 0x0A | OVERRIDE | 0x00 | one enable a code: 0 RefH, 1 RefL, 2 delay, 3 trim n0, 4 trim n1, 5 trim p0, 6 trim p1 |
| 0x0B | REFH_OVERRIDE | 0 | 5:0 RefH code while OVERRIDE bit 0 is set |
| 0x0C | REFL_OVERRIDE | 0 | 5:0 RefL code while OVERRIDE bit 1 is set |
| 0x0D | DELAY_OVERRIDE | 0 | 3:0 delay code while OVERRIDE bit 2 is set |
| 0x0E to 0x11 | TRIM_N0_OVERRIDE to TRIM_P1_OVERRIDE | 0 | 5:0 trim while its OVERRIDE bit is set |
| 0x20 to 0x29 | TIMEOUT_1 to TIMEOUT_10 | 2, 6, 3, 3, 5, 10, 63, 17, 1, 92 | time-out of states 1 to 10 in units of 64 word cycles |
| 0x2A | COARSE_SPREAD | 6 | coarse codes within this many errors of the fewest count as best |
| 0x2B | DRAIN | 10 | word cycles from a code or trim change to the first bit sampled with it at the checker, plus one |

An override replaces the code on its output pin at all times, and the sequencer's own search then
sees the overridden code.

A reference point waits SETTLE plus DRAIN cycles after its code change before it counts, and so
does the first phase point, which follows the move to the centre codes. A calibration step waits
DRAIN plus 6 cycles for the trim to settle. The loopback testbench measures 8 to 9 cycles of
latency, so DRAIN is 10.

The time-out of a state fires once the state has lasted the limit times 64 cycles, so a limit of 0
fires on the state's first cycle. Each reset limit is the state's longest legal stay plus an
eighth, rounded up to a whole unit. The longest legal stays, and PRBS_HOLD, are computed in
slice_pkg at SETTLE 11 and DRAIN 10, so the limits and PRBS_HOLD must be raised if either is. For
example, the reference scan may take 3572 cycles (the entry lock, then 64 points of 54), so its
limit is 63 units.

## Results and status (read only)

| Address | Name | Bits |
|---|---|---|
| 0x12 | REFH_LOW | 5:0 lowest passing RefH code of the reference scan |
| 0x13 | REFH_HIGH | 5:0 highest passing RefH code |
| 0x14 | REFL_LOW | 5:0 lowest passing RefL code |
| 0x15 | REFL_HIGH | 5:0 highest passing RefL code |
| 0x16 | PHASE_PASS_LOW | passing delay codes 0 to 7 of the phase scan, bit n for code n |
| 0x17 | PHASE_PASS_HIGH | passing delay codes 8 to 15 |
| 0x18 | COARSE_CODE | 3:0 delay code chosen by the coarse phase |
| 0x19 | COARSE_ERRORS | fewest errors of a coarse point, out of 128 comparisons (255 if no point had a fair share of ones) |
| 0x1A | ERRORS_H | errors on own bit 1 (RefH) at the last reference or phase point |
| 0x1B | ERRORS_L | errors on own bit 0 (RefL) at the last point |
| 0x1C | BITS_H | bits with own bit 1 at the last point |
| 0x1D | BITS_L | bits with own bit 0 at the last point |
| 0x1E | REF_POINTS | 6:0 points of the reference scan |
| 0x30 | STATUS | 3:0 state, 4 error, 5 done, 6 user data, 7 checker locked |
| 0x31 | ERROR | 2:0 cause; 4 to 7 slicers n0, n1, p0, p1 whose search ended at magnitude 31 |
| 0x32 | REFH_CODE | 5:0 RefH code in force, before any override |
| 0x33 | REFL_CODE | 5:0 RefL code in force |
| 0x34 | DELAY_CODE | 3:0 delay code in force |
| 0x35 to 0x38 | TRIM_N0 to TRIM_P1 | 5:0 trims found by the offset calibration |
| 0x39 | LINK | 0 FIFO underflow, 1 FIFO overflow (both since the last FIFO clear), 2 word aligned, 5:3 slip, 6 far start word seen, 7 user words being sent |

The counts saturate at 255. A point whose checker never locked reads 255 errors and 0 bits in
both classes and counts as failing. A point also fails, and a coarse point ranks last, unless 25
to 75 % of its received bits are ones.

## State and error codes

| state_o | State |
|---|---|
| 1 | clock detect |
| 2 | offset calibration |
| 3 | restore |
| 4 | release |
| 5 | PRBS start |
| 6 | coarse phase |
| 7 | reference scan |
| 8 | phase scan |
| 9 | centring |
| 10 | word align |
| 11 | user data |

| Cause | Meaning |
|---|---|
| 0 | none |
| 1 | time-out |
| 3 | best coarse phase above COARSE_LIMIT |
| 4 | the reference scan's entry lock found no seed within 100 cycles of its FIFO refill |
| 5 | RefH or RefL never passed in the reference scan |
| 6 | no delay code passed in the phase scan |

Cause 2 is not used. A trim search that ends at magnitude 31 sets its slicer's bit in ERROR and
training goes on.

In error, state_o keeps the state that failed, error_o is 1, done_o keeps its value, and the
receive side (calibration, scans and word alignment) stops. The line side keeps its timetable
from reset, so the far die still trains: the node stays tied to RefL at the restore code with
the drivers at 0 for the rest of the calibration's 290 cycles, then come the restore (150
cycles), the release (150 cycles), PRBS7 until PRBS_HOLD ends, 160 marker words, the start word
and scrambled idle words (0x00), with user_ready_o at 0. Only rst_ni leaves the error.
