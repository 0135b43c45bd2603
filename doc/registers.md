# picoskew register map

The control logic (picoskew_ctrl) is programmed through an APB slave on pclk, reset by presetn. It
answers every transfer without wait states (pready is tied to 1) and has no error response. Registers
are 32 bits wide and decoded on paddr[7:2]; paddr[1:0] are ignored. A read of an address that holds
no register returns 0 and a write to one is ignored. prdata is driven while psel is high and pwrite
low, and is 0 otherwise.

## 1 Register summary

The nine registers are listed below with their reset values.

| address | name | reset | content |
|---|---|---|---|
| 0x00 | CTRL | 0x0000_0000 | restart command, mode |
| 0x04 | STATUS | 0x0000_0010 | locked, cal_fail, clk_stopped, Ncs source, step, cause |
| 0x08 | CODE | 0x0000_0000 | coarse and fine code of the word |
| 0x0C | GAIN | 0x0001_1040 | K̂f, N̂cs, loop gain g |
| 0x10 | TDC | 0x0000_0F00 | last reading |
| 0x14 | LOCK_CFG | 0x0000_1010 | lock and loss-of-lock run lengths |
| 0x18 | CLKWIN | 0x0320_01E0 | clock-watch window |
| 0x1C | COUNTS | 0x0000_0000 | lock and loss-of-lock counts |
| 0x20 | OVERRIDE | 0x0000_0000 | code of override mode |

## 2 Register fields

Each field is given below with its access type: RO read-only (writes are ignored), RW read and
write, W write-only (reads 0), W1C cleared by writing 1, WC cleared by any write. Bits not listed
read 0 and ignore writes.

| address | register | field | bits | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | restart | 0 | W | 0 | 1: restart the sequencer at step 1 (cause 5) |
| 0x00 | CTRL | mode | 5:4 | RW | 0 | 0 track, 1 hold, 2 bypass, 3 override (section 7 of the sequencer description) |
| 0x04 | STATUS | locked | 0 | RO | 0 | the locked output: the sequencer is locked and the clock watch finds the clock good (section 4 of the sequencer description) |
| 0x04 | STATUS | cal_fail | 1 | W1C | 0 | the cal_fail output; set by a failed calibration or a bad clock window, held until 1 is written here; that write also restarts a sequencer stopped by a failed calibration (cause 6) |
| 0x04 | STATUS | clk_stopped | 2 | RO | 0 | the last window of the clock watch saw no ck_upd edge; cleared when edges return |
| 0x04 | STATUS | ncs_derived | 3 | RO | 0 | 1: N̂cs was taken from K̂f and the chain's designed ratio, because no pair of crossings fitted; cleared when the first upward hand-over measures N̂cs |
| 0x04 | STATUS | step | 6:4 | RO | 1 | sequencer step: 1 reset, 2 coarse search, 3 gain estimate, 4 tracking, 0 stopped after a failed calibration |
| 0x04 | STATUS | cause | 11:8 | RO | 0 | cause of the last restart or failure (section 3) |
| 0x08 | CODE | c | 2:0 | RO | 0 | coarse code C of the word |
| 0x08 | CODE | f | 13:8 | RO | 0 | fine code F of the word |
| 0x0C | GAIN | kf | 7:0 | RO | 0x40 | K̂f in TDC steps per fine code, unsigned Q1.7 (0x40 = 0.5, the default until step 3 ends) |
| 0x0C | GAIN | ncs | 14:8 | RO | 16 | N̂cs in fine codes (16, the default, until step 3 ends) |
| 0x0C | GAIN | g | 16 | RW | 1 | tracking gain: 1 gives g = 1/8, 0 gives g = 1/4; it takes effect when step 3 next forms g/K̂f |
| 0x10 | TDC | e | 3:0 | RO | 0 | the registered reading e = ones − 4 that the next update applies, two's complement, −4 … +4 |
| 0x10 | TDC | q | 15:8 | RO | 0x0F | the tdc[7:0] bits of that reading |
| 0x14 | LOCK_CFG | lock_run | 4:0 | RW | 16 | lock after this many updates in a row with \|e\| ≤ 1; 0 means 32 |
| 0x14 | LOCK_CFG | loss_run | 12:8 | RW | 16 | restart after this many updates in a row with \|e\| = 4; 0 means 32 |
| 0x18 | CLKWIN | lo | 11:0 | RW | 480 | lowest ck_upd count accepted in a window of 1,024 pclk cycles |
| 0x18 | CLKWIN | hi | 27:16 | RW | 800 | highest count accepted |
| 0x1C | COUNTS | locks | 15:0 | WC | 0 | number of times lock was reached, saturating at 65,535 |
| 0x1C | COUNTS | losses | 31:16 | WC | 0 | number of losses of lock, saturating at 65,535 |
| 0x20 | OVERRIDE | c | 3:0 | RW | 0 | coarse code in override mode; values above 7 give 7 |
| 0x20 | OVERRIDE | f | 13:8 | RW | 0 | fine code in override mode |

The defaults of LOCK_CFG are the loop's rules. The CLKWIN defaults hold for pclk at 100 MHz, where a
400 to 600 MHz clock gives 512 to 768 counts a window.

## 3 Causes

STATUS.cause takes the values below. A restart (causes 1 to 7) always enters step 1; a failure
(8 to 11) stops the sequencer with the word held, sets cal_fail, and shows step 0.

| cause | event |
|---|---|
| 0 | none since rst_n |
| 1 | loss of lock: loss_run readings in a row with \|e\| = 4 in step 4 |
| 2 | clock count outside CLKWIN, or edges returned four times with no window judged |
| 3 | no ck_upd edge in a whole window outside hold (restart when edges return) |
| 4 | clock count more than 15 % away from the count stored in lock |
| 5 | CTRL.restart |
| 6 | retry: STATUS.cal_fail cleared while the sequencer was stopped |
| 7 | bypass or override: step 1 is held until the mode returns to track or hold |
| 8 | the first crossing is outside the fine range (F at 63 still early, or at 0 still late) |
| 9 | K̂f outside 0.25 … 0.99, or fewer than three readings in the TDC's linear range, or a slope ≤ 0 |
| 10 | N̂cs outside 8 … 40 |
| 11 | no crossing found within 24 readings |

## 4 Timing across the clock domains

STATUS (except cal_fail and clk_stopped), CODE, GAIN.kf, GAIN.ncs and TDC come from the ck_upd
domain as a copy that a handshake refreshes continuously, and the events counted in COUNTS cross
as requests that act on their rising edge only, so rst_n alone never moves COUNTS. A read returns
a state at most 6 pclk periods plus 3 ck_upd periods old. A write to GAIN.g, LOCK_CFG, CTRL.mode or OVERRIDE reaches
the sequencer within 6 ck_upd periods plus 3 pclk periods, and a restart command acts within 4 ck_upd
periods plus 2 pclk periods. While ck_upd is stopped the copies keep their last values, and a
restart ordered then is carried out when edges return. STATUS.cause changes only when the sequencer
acts on a restart, so it shows 3 for a stopped clock only after edges return, while
STATUS.clk_stopped is set as soon as the window without an edge ends.
