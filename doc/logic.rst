Logic of the slice
==================

The logic in rtl/ controls the 16 data pins and 2 bus-inversion pins that share one strobe pair and one
master DLL. It locks the master, decodes the master and slave codes into line controls, trains every
pin to its eye centre, aligns the received words, and carries user data through bus inversion. It is
synthesisable SystemVerilog, one module a file, with slice_top at the top.

The logic runs on four clocks. ck1 runs at 1 GHz at the analog boundary, and the core clock ck runs
at 500 MHz with its rising edges on every other rising edge of ck1, since it is divided from ck1.
ck_dll is the strobe divided by 8 in pd_window and stops with the strobe. The received words arrive
on wck, the deserialiser's word clock, and cross to ck1 in rx_fifo. Reset (rst_n, low active) is
asserted asynchronously and released through a two-flop synchroniser in each of the four clock
domains.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - slice_top
     - all
     - reset synchronisers, lock time-out, Gray crossing of the master code, the broadcasts and chains
       with their registers every third lane, PRBS checker on the selected pin, received data
   * - pin_lane
     - ck1, ck, wck
     - everything that one pin owns: prbs_gen, gearbox_tx, rx_fifo, gearbox_rx, word delay, word_check,
       slave_code, lane_goal and train_pin, and its links of the chains
   * - dll_ctrl
     - ck_dll
     - master search and lock
   * - code_dec
     - ck_dll
     - master controls in one load a code
   * - lane_goal
     - ck
     - a lane's tracked part of its slave code for its own k, its goal, and the split of its centre into
       k and offset
   * - slave_code
     - ck
     - a slave's code walked one code an update towards its goal, with two loads at each boundary, and
       its controls
   * - train
     - ck
     - the training sequence, broadcast to every lane as its phase
   * - train_pin
     - ck
     - a lane's own sweep, eye search, marker alignment, k and offset
   * - gearbox_tx, gearbox_rx
     - ck1
     - 16:8 and 8:16, bit slip 0 to 15
   * - rx_fifo
     - wck to ck1
     - four words with Gray pointers
   * - dbi_enc, dbi_dec
     - ck
     - byte-wise bus inversion
   * - word_check
     - ck
     - a pin's received word against the PRBS7 recurrence, for training
   * - prbs_gen, prbs_chk
     - ck
     - PRBS7, PRBS15 and PRBS31, checker with error counter
   * - regs
     - ck
     - control, status, codes and counters

Ports
-----

Words are sent and received with bit 0 first. The ports of the slices (slave_turn, slave_fsel, slave_f,
slave_load, tx_word, rx_word) are indexed by slice, so an 8-bit word of slice s sits at bits 8s to 8s+7.
User data (tx_data, rx_data) is indexed by data pin, with the 16-bit word of data pin p at bits 16p to
16p+15. Each byte takes nine neighbouring slices with its bus-inversion pin on the middle one, so that its
encoder and decoder, placed above that slice, are within four slices of every pin that they serve. Data
pin p is on slice 9·(p div 8) + (p mod 8), plus one when p mod 8 is 4 or more (data_slice in slice_pkg).
Lane indices, check_pin and read_select count slices.

.. list-table:: Slices of each byte
   :header-rows: 1

   * - Byte
     - Data pins
     - Slices of the data pins
     - Bus-inversion slice
   * - 0
     - 0 to 7
     - 0 to 3, 5 to 8
     - 4
   * - 1
     - 8 to 15
     - 9 to 12, 14 to 17
     - 13

.. list-table:: slice_top
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Clock
     - Function
   * - ck1, ck, ck_dll, wck
     - in
     - 1
     -
     - clocks
   * - rst_n
     - in
     - 1
     - async
     - reset, low active
   * - upw, dnw
     - in
     - 1
     - ck_dll
     - detector: feedback early (raise the code) or late (lower it); neither or both is in-window
   * - master_turn, master_fsel, master_f, master_load
     - out
     - 33, 1, 16, 1
     - ck_dll
     - master line controls and load
   * - slave_turn, slave_fsel, slave_f, slave_load
     - out
     - 594, 18, 288, 18
     - ck
     - slave line controls and loads, 33, 1 and 16 lines a pin
   * - tx_word
     - out
     - 144
     - ck1
     - words to tx_ser8, 8 bits a pin
   * - rx_word
     - in
     - 144
     - wck
     - words from the deserialisers, 8 bits a pin
   * - tx_data, rx_data
     - in, out
     - 256
     - ck
     - user data, 16 bits a data pin
   * - rx_valid
     - out
     - 1
     - ck
     - rx_data is valid
   * - reg_address, reg_write_data, reg_write, reg_read_data
     - in, in, in, out
     - 7, 32, 1, 32
     - ck
     - register port; a read returns the addressed register READ_LATENCY (7) clocks after the address is
       set, with the address held
   * - locked, lock_failed, train_done, retrain_request
     - out
     - 1
     - ck
     - status

The line controls follow the code map of the delay line (scripts/line_code.py), which slice_pkg
holds as turn_lines, fsel_line and weight_lines. Code c lies in segment s = c[9:5], which sets turn s
and turn s + 1, so chain A turns at the even one of the two stages and chain B at the odd one. fsel
puts the interpolator's outer input on chain B when c[5] XOR c[4] is 1, which is the early chain in the
lower half of a segment and the late chain in the upper half. Wires f0 up to f(n - 1) put their legs on
the middle phase, with n = c[3:0] in the lower half and 16 - c[3:0] in the upper half. Controls are
registered, reset to code 0 (turn0, turn1, all other lines low), and load is high for the one clock in
which they change.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CONTROL
     - read, write
     - 0 dll_enable, 1 auto_train, 2 dbi_enable, 4..3 prbs_select (0 PRBS7, 1 PRBS15, 2 PRBS31),
       5 send_prbs (PRBS in place of user data)
   * - 0x01
     - COMMAND
     - write, reads 0
     - 0 train_start, 1 retrain_grant, 2 error_clear, 3 checker resync
   * - 0x02
     - STATUS
     - read
     - 0 locked, 1 lock_failed, 2 train_busy, 3 train_done, 4 a pin failed, 5 retrain_request,
       6 rx_valid, 10..8 training phase
   * - 0x03
     - MASTER
     - read
     - 9..0 master code, 25..16 master code at the last training
   * - 0x04
     - U
     - read, write
     - 9..0 untracked strobe path in line codes, reset value 193 (116 ps at 0.6 ps a code)
   * - 0x05
     - FAILED
     - read
     - 0 a pin failed in the last training (the any-failed chain, as STATUS bit 4)
   * - 0x06
     - LOCK_CLOCKS
     - read
     - 15..0 core clocks from dll_enable to lock
   * - 0x07
     - TRAIN_CLOCKS
     - read
     - 15..0 core clocks of the last training
   * - 0x09
     - SYNCED
     - read
     - 0 PRBS checker locked
   * - 0x0a
     - CHECK
     - read, write
     - 4..0 pin that the PRBS checker follows; a write above 17 is ignored
   * - 0x0b
     - ERRORS
     - read
     - 15..0 bit errors counted by the checker, held at 0xffff
   * - 0x20 + p
     - PIN_CODE
     - read
     - 9..0 line code, 11..10 k, 15..12 slip
   * - 0x40 + p
     - PIN_TRIM
     - read
     - 11..0 offset (two's complement), 13..12 word delay, 14 moved by one UI in the last training,
       15 failed in the last training

Every register is read READ_LATENCY = 7 core clocks after its address is set, and the address must be
held for those clocks. This is the round trip to the farthest lane (below), and the registers of the
shared logic are delayed to match. Writes to read-only registers are ignored. An address without a
register reads 0, and so do 0x20 + p and 0x40 + p for p above 17.

Lanes and shared logic
----------------------

The logic is partitioned along the slices into one pin_lane for each pin and the shared logic (regs,
train, dll_ctrl, code_dec, the synchronisers, the PRBS checker and bus inversion). Each lane runs its
own sweep, judges its own words, splits its centre into k and offset and computes its slave goal
(lane_goal). Every other signal between a lane and the shared logic is a broadcast or a chain.

Broadcasts leave registers of the shared logic: the training phase, the master code and its valid
flag, u, the reference word phase, the pattern select and mode, the register half and lane to be read,
and the pin that the checker follows. Chains run from lane 0 to lane 8 and from lane 17 down to lane 9,
and the two halves meet at the shared logic. They carry all settled, all finished, any failed, the
marker pin nearest the shared logic with its frame phase, the read of the selected lane and the word
of the pin that the checker follows. Broadcasts and chains are registered every third lane (GROUP), so
a request to lane 0 or 17 and its answer take ROUND_TRIP = 7 core clocks with the shared logic's own
registers.

Every consumer of a chain waits for that round trip:

- A register read takes READ_LATENCY = ROUND_TRIP clocks. A read of a far lane taken earlier can return
  what the previous address selected.
- The PRBS checker is held in resync for a round trip after CHECK changes. The chain still brings the
  old pin's words for a few clocks, and a checker that relocked on them would count errors on every
  word of the new pin, or on the empty words between the two.
- The sequencer waits a round trip after each phase change before it reads a chain, and raises
  train_done a round trip after it enters FINISH, where each lane hands off. A lane that fails in its
  hand-off (a word delay of three) therefore shows in any failed before train_done rises, and rx_valid
  stays low after that training.

Master DLL
----------

dll_ctrl starts at code 0 when dll_enable is set and raises the code by S_INIT on every ck_dll cycle.
It ignores the detector until a steady late reading has armed it, then waits for the change from late
to early (180 degrees) and stops at the next change from early to late (360 degrees). A replica
longer than the master's zero code reads early at code 0, and one shorter reads late, so the search
never takes the change at zero phase for 180 degrees. The search then moves against each filtered
decision and halves its step at every change of direction. It never goes below the code at which it
saw 180 degrees.

A filtered decision is NUM0 consecutive equal readings before lock and NUM1 after it. Readings in the
SETTLE cycles after a move are dropped, because the line, the detector and its output latch need
them to show the new code. Lock is declared once the step is one code and NUM1 consecutive decisions
are either in-window or reversals of the previous move, on a code that reads in-window or early with
the code above it read late. A dead zone narrower than the local step has no in-window code, and this
rule locks on the early code of the pair.

Once locked, a late decision lowers the code by one at once. An early decision on a code whose upper
neighbour read late is held for HOLD decisions before the code is raised by one to test it, so a lock
point between two codes gives one step out and back every HOLD decisions (about 8 us) instead of a
dither. An early decision without that knowledge raises the code at once.

If the sweep reaches code 1023 without its second change, or the core counts LOCK_TIMEOUT clocks from
dll_enable without lock, lock_failed is set and stays set until dll_enable is cleared. A lock that
arrives later is ignored. A stopped strobe stops ck_dll, so this time-out runs on the core clock.

The master code crosses to the core in Gray code through two flops, and the core takes it only while
the synchronised lock flag is set, when it moves by at most one code a cycle.

code_dec gives the master line each code of dll_ctrl in one load, on the ck_dll edge after the code
changes, however far it moves. The master's edges reach only pd_window, and a decision that a load
disturbs is dropped by the filter. A master walked one code a cycle would stand near code 120 when the
search, rising by S_INIT a cycle, fails on range at cycle 127, short of the 180 degree point at every
corner (about 140 codes at ss, 208 at tt and 310 at ff).

.. list-table:: dll_ctrl and lock parameters
   :header-rows: 1

   * - Parameter
     - Value
   * - S_INIT
     - 8 codes
   * - NUM0, NUM1
     - 2, 4 readings
   * - SETTLE
     - 3 ck_dll cycles
   * - HOLD
     - 1024 decisions
   * - LOCK_TIMEOUT
     - 1024 core clocks

Slave codes
-----------

With k from 0 to 3 and a signed offset, the target code of a slave is

    round((2k + 1) · master / 4) + offset, clamped to 0 to 1023.

This equals round(master/4) + k·round(master/2) up to rounding, which is done once here so that k adds
no error of its own. Each lane's lane_goal computes its own goal from the broadcast master code in two
registered steps, so a goal lags the master by four clocks at most with the broadcast's registers,
against a master that moves one code in several microseconds. Before lock every slave holds its code. After
it, each slave's code moves by one code an update (a core clock) towards its target, whatever the
target does, so a change of master, a one-UI move, a new k and a restore are all walked. During
training the target is set directly by train_pin, and the goal follows it. At the hand-off lane_goal
already computes the tracked part for the k that the lane is about to take, so the goal is right on
the first clock after it, both for a new k and offset and for the old ones that a failed pin keeps.

A step from code 16m + 15 to 16m + 16 crosses a half boundary (m even) or a coarse boundary (m odd)
and takes two loads, so that no load changes a weight wire together with a turn or fsel. Between them
the line holds the turns and fsel of the lower code with the weight wires of the upper one, which puts
all the weight on the middle phase at a half boundary and on the late chain at a coarse one. The second
load then moves only an input without weight. Going down, the same two loads come in reverse order.
A load that moves a turn or fsel is followed by an update without a load, so a weight wire that gives
weight to an input is loaded at least two updates after that input's turn or selection last changed.
A boundary step therefore takes three updates, and slave_code keeps two flip-flops for it beside the
code (between, set while the line holds the state between two codes, and settling, set for the update
after a turn or fsel load).

.. list-table:: Loads of a boundary step in segment s (update n is the first load)
   :header-rows: 1

   * - Step
     - Update n
     - Update n + 1
     - Update n + 2
   * - 32s + 15 to 32s + 16, half, up
     - f15 set, every leg on the middle phase
     - fsel inverted, onto the chain without weight
     - no load
   * - 32s + 31 to 32s + 32, coarse, up
     - f0 cleared, every leg on the late chain
     - turn s cleared and turn s + 2 set, moving the chain without weight two stages on
     - no load
   * - 32s + 16 to 32s + 15, half, down
     - fsel inverted
     - no load
     - f15 cleared
   * - 32s + 32 to 32s + 31, coarse, down
     - turn s + 2 cleared and turn s set
     - no load
     - f0 set

Training
--------

Training starts once the synchronised lock flag is set and auto_train is set, or on train_start. All
18 pins train together on PRBS7, whatever the checker's polynomial, because each pin judges its words
with word_check, which needs no state of its own: every bit of a word must equal the XOR of the bits
six and seven before it, counting back into the previous word, and an all-zero word fails.

1. Every line walks to code 0.
2. The sweep code rises from 0 to the master code M, one code a clock, and every line walks after it,
   falling two updates further behind at each boundary. The sweep ends once every line has reached
   M. The verdict on each word is paired with the line code LAT clocks earlier, so a code held for
   more than one clock is judged once. A pin's eye is a passing run after a failing word, at
   least MIN_WIDTH + 1 codes long, and its centre is (left + right + 1) / 2.
3. Each pin keeps the eye whose centre lies nearest round(M/2), the middle of the window from round(M/4)
   to round(M/4) + round(M/2). A sweep of one period holds two UIs, so the eye kept lies inside the
   sweep with its centre in or within a code or two of that window, even where the line's steps make a
   UI in codes differ from round(M/2) (design failure note "logic: one pin found no eye centre inside
   the window at doubled wires"). When an eye came before it, the pin is marked as moved by one UI. Its
   edges are those measured on the line there, so the line's own steps, not UI/2 in codes, set the
   centre.
4. Every line walks to its centre.
5. Every pin sends a marker word (0xb5a7) once in four words. Each pin is slipped one bit at a time
   until the marker shows, and the frame phase at which it shows gives the pin's word delay (0 to 2
   words against the lowest pin that saw the marker, one word for that pin), so that all pins deliver
   each word in the same core clock.
6. Each centre c is split into k, the whole number of UIs nearest to (c + u - round(M/4)) / round(M/2),
   and offset = c minus the tracked part for that k, in one update that leaves the code unchanged.

A pin fails when no whole eye is found, when no slip shows the marker, when its
word delay would be three words, or when the training exceeds TRAIN_LIMIT clocks. A failed pin is
flagged in its PIN_TRIM and in FAILED, keeps the k, offset and word delay that it had and gets its old
slip back, and its line walks back to its old code. The last two failures come at the hand-off, in the
lane's first clock of FINISH, which is why train_done waits a round trip after it.

Retraining is requested (retrain_request) when the master code has moved by more than
1/32 of its value at the last training (3.1%), that is when the change shifted left by five bits
exceeds the trained code. At this threshold the drift case holds on the line tables of every corner
(Drift after training).
A retraining starts only when retrain_grant is written. While any training runs, rx_valid is low.
rx_valid is high after a training in which no pin failed, and stays high after a failed retraining,
whose pins are back on their old codes.

.. list-table:: train parameters
   :header-rows: 1

   * - Parameter
     - Value
   * - LAT
     - 5 core clocks from a line code to word_check's verdict on it
   * - MIN_WIDTH
     - 6 codes
   * - TRAIN_LIMIT
     - 8191 core clocks
   * - MARKER
     - 0xb5a7

Training time counts the lock separately (LOCK_CLOCKS and TRAIN_CLOCKS). The specification's 5,000
word clocks are held against their sum, which was 1,630 at most on the bench (bus_inversion on the ff
table, 620 codes a period). The first cut's decode took 1,498 there. Each boundary step now adds two
updates to the sweep and to the walks.

The sweep reads a left edge one code late, because word_check judges a word with the one before it and
the first clean word after a failing one still fails, while the right edge is read at the first failing
word. Each centre therefore sits about half a code above the eye's own centre (0.2 to 0.5 ps), which the
centre errors above include.

Bus inversion and PRBS
----------------------

With dbi_enable set, each UI of a byte is inverted when that leaves fewer transitions on the byte's
nine wires (eight data pins and the bus-inversion pin) than sending it as it is, counted against the
wires of the previous UI. Nine wires never tie. With dbi_enable clear the bus-inversion pins stay low.

Each lane's prbs_gen sends PRBS7 while training and the selected sequence when send_prbs is set.
There is one prbs_chk, on the pin that CHECK selects. It predicts each word from the received bits
until a clean word lets it lock, and after that from its own sequence, so each wrong bit is counted
once in ERRORS. resync, training or a new CHECK returns it to the received bits, and a new CHECK holds
it there for a round trip.

Verification
------------

The logic bench (benches/logic.py, bench logic) builds slice_top with tb/slice_tb.sv in Icarus and runs
each scenario through cocotb in its own simulation, two at a time. slice_tb closes the loops around the
line model of tb/line_model.py. The master's detector reads the master controls a ck_dll cycle late and
answers a cycle later. Each pin's received stream is its transmitted stream delayed by 16 bits plus its
word slip and 16 bits for each word of its word_lag, less the whole UIs by which the pin samples later
than its own eye, and it carries random bit errors whenever either strobe edge samples outside the eye.
The rising edge's sampling time is the pad strobe edge plus untracked_ps plus the slave table at the
pin's code, and the falling edge's is the falling pad edge plus untracked_ps plus the falling table
(slave_table_fall_ps, the slave table unless the scenario gives one). The eye centre at the pad is the
strobe edge plus UI/2 plus skew_ps, modulo one UI.

slice_tb keeps its own copy of the code map, apart from slice_pkg, and decodes each line's controls
into the code whose delay they give. The state between two codes weights only the chains of the code
above, so it takes that code's delay. Controls that are neither a code nor such a state are counted as
invalid. Two monitors judge the loads over the whole run.

.. list-table:: Load monitors of slice_tb
   :header-rows: 1

   * - Count
     - Counted when
   * - master_off_code
     - at a ck_dll edge after reset the master controls are not exactly the code map of the controller's
       code at the edge before
   * - mixed_loads
     - a slave load changes a weight wire together with a turn or fsel
   * - early_weight_loads
     - a slave load sets a wire (weight to the middle phase) within two updates of a change of either
       turn, or clears one (weight to the outer input) within two updates of a change of fsel or of the
       turn of the chain that fsel selects
   * - invalid_states
     - a slave load sets controls that are neither a code nor the state between two codes
   * - coarse_up, coarse_down, half_up, half_down
     - a slave load moves a turn (coarse) or fsel alone (half) from the state between two codes to a
       code (up) or from a code to that state (down)

tests/test_tb_code_map.py checks slice_pkg against scripts/line_code.py bit for bit in Icarus, with
tb/code_map_tb.sv. code_dec is given every controller code and its master controls must be that
code's controls. A slave_code walks from code 0 to 1023 and back, and its loads must be exactly the
states of line_code.walk in both directions, with every weight-wire load at least two updates after
the last turn or fsel load.

The bench builds its tables from the mean fine steps of the first lane (0.9, 0.6 and 0.4 ps a code
for ss, tt and ff, lock points near codes 278, 420 and 620, untracked paths of 165, 116 and 84 ps).
Each half coarse step bows by a sine of 8% of its span, and coarse steps spread by 5% from a fixed
seed, which gives fine steps from 0.45 to 1.39 ps on the ss table. Skews are drawn within ±40 ps and
eyes are 90 ps wide.

The skew sweep uses eight lines from 260 to 640 codes a period, each with its own untracked path from
80 to 210 ps. The first is linear and the others have the bow and spread above. On each line the 18 pins take skews 4.7 ps apart, offset by 0.6 ps from one line to the
next, so that the skews from -40 to +40 ps are covered in steps below 1 ps. Its eyes are 111 ps wide,
as the model gave with every wire load doubled. The first line is linear, at 291 codes a period with
138.7 ps untracked (u = 161), and pin 0 has +12.3 ps of skew. That pin failed to train before the
edge search was changed (design failure note "logic: left edge near code 0 not found").

The drift case runs on the line as swept on transistors at each corner. Its tables
(tests/cases/delay_line_tt_table.json, delay_line_ss_table.json and delay_line_ff_table.json) hold the
rising and falling delays of every code above the rising delay of code 0, and tb/measured_table.py makes
them from a `make sweep` record, which names its command in the file. The slaves take the falling
table. Codes above the measured ones repeat the pair of segments below them, raised by the span of the
pair from code 64 to code 128, since chains A and B swap roles from one segment to the next. `make
line-tables` sweeps codes 0 to 191 at tt, ss and ff, two corners at a time, and writes all three.

.. list-table:: Line tables, present interpolator
   :header-rows: 1

   * - Table
     - Sweep
     - Rising steps over the measured codes
     - Falling delay against rising
     - One period at code
   * - tt
     - codes 0 to 191, `make line-tables` (446 s of CPU)
     - 0.45 to 0.73 ps
     - -2.14 to -1.32 ps
     - 439.3
   * - ss
     - codes 0 to 191, `make line-tables` (308 s of CPU)
     - 0.65 to 1.12 ps
     - -0.23 to +0.96 ps
     - 285.4
   * - ff
     - codes 0 to 191, `make line-tables` (374 s of CPU)
     - 0.30 to 0.46 ps
     - -2.87 to -2.00 ps
     - 659.8

The second cut's interpolator bowed each whole segment, with rising steps from 0.23 to 0.75 ps at tt and
0.36 to 1.21 ps at ss. The present one keeps them within 0.45 to 0.73 ps and 0.65 to 1.12 ps. Its falling
delay runs 1.3 to 2.9 ps short of its rising delay at tt and ff (Delay line, Interpolator).

Every code that the logic uses at ff lies above code 191 (slaves from about code 165 to 500, the master
near code 661), so the tables rely on the line repeating itself every two segments. The ss sweep shows
that it does. Extended from its codes 0 to 191, the ss table reads codes 192 to 351 within 0.28 ps of
the sweep on the rising edge and 0.30 ps on the falling edge, with every step within 0.25 ps, and the
drift case on that table moves every centre within 0.17 ps of the moves on the whole table (the ss
scenarios of the drift case on the second cut's line). On that line the tt table put code 1023 582.8 ps
above code 0 on its shorter edge and first reached one period at code 440, where the delay_line bench
measured 583.3 ps and code 440 (Delay line sweep, Bench in the sign-off). A table extended from codes 0 to 127 would take the span of the first segment pair,
whose falling delay grows 0.36 to 0.61 ps more than that of the pairs above it at ss, and it reads the
falling delay of codes 128 to 351 up to 2.07 ps long.

.. list-table:: Logic bench cases (python3 benches/logic.py, RTL in Icarus around the line model)
   :header-rows: 1

   * - Case
     - Scenarios
     - Checked
     - Result
   * - dll_dead_zone (DR1, DR9)
     - ss and ff tables, dead zones of 0.5, 1.5 and 3 codes; ss table with a 4 ps step at the lock point
     - lock within LOCK_TIMEOUT, within one step and half the dead zone of one period, no master move in
       the 1 us after lock (a held lock is tested one code up once in about 8 us, which this window
       does not reach)
     - pass, 86 to 162 word clocks to lock, -1.6 ps on the 4 ps step
   * - calibration_unreachable
     - strobe stopped; a line of 194 ps in all
     - lock_failed set and never locked
     - pass, both
   * - untracked_through_ui (DR2)
     - ss, untracked 165, 196, 228 and 259 ps, and 90.5 ps with +40 ps skew on pin 0
     - no pin fails, every centre within 6 ps, codes between a quarter and three quarters of M, lock
       and training within 5,000 word clocks, words aligned
     - pass, worst centre 3.7 ps, 898 to 945 word clocks with the lock
   * - skew_sweep
     - eight lines of 260 to 640 codes a period, untracked 80 to 210 ps, skews from -40 to +40 ps, 111 ps
       eyes
     - as untracked_through_ui
     - pass, worst centre 3.7 ps, 897 to 1,629 word clocks with the lock
   * - drift_after_training (DR4, DR11, DR28)
     - the tt, ss and ff line tables, lines and untracked path grown 4.5% after training, and grown by
       the largest growth that raises no retraining request at the threshold of 1/32
     - at 4.5% a retraining request, the master following, and user data error-free while it does. At
       the threshold's growth no request, every centre moved at most 3 ps on either edge, and the master
       trained within a code of the one that the growth was found from. One code an update in both.
     - pass, centres moved up to 1.44 ps (tt, 2.82%), 1.50 ps (ss, 2.50%) and
       1.12 ps (ff, 2.90%) without a request
   * - word_alignment (R2)
     - tt, every word slip from 0 to 15 on the data pins, slips 0 and 15 on the inversion slices, bus
       inversion on
     - as untracked_through_ui, with data compared across all pins
     - pass
   * - retrain_failure (R3, DR10, R5)
     - ss, drift of 4.5%, then retraining with the eye of a pin that moves one UI shut once the sweep
       has found its centre
     - request raised, no training before the grant, retraining on it, that pin flagged with its old k,
       offset and code, the others trained, one code an update on every line, data aligned
     - pass
   * - opposite_edge (R4)
     - tt, replica 6 ps longer and 6 ps shorter than the master zero code
     - as dll_dead_zone
     - pass, codes 432 and 413, within 0.25 ps of one period
   * - bus_inversion
     - ff, 120 random words with bus inversion on and off
     - every UI's choice against a brute-force count of the nine wires, data compared after training
     - pass, no fault in 3,808 byte UIs each
   * - prbs_counter
     - tt, 7 single-bit errors on pin 5 under PRBS7, PRBS15 and PRBS31, with the checker on pin 5 and
       then on pin 6, each time after a resync
     - counted exactly on pin 5, none on pin 6, the checker locked on both
     - pass
   * - registers
     - tt
     - writes and reads, read-only status, unused bits, the codes of pins 0, 9 and 17 against their lanes,
       0 from addresses without a register, controls against the code map
     - pass
   * - register_round_trip (DR31)
     - tt, PIN_CODE and PIN_TRIM of pins 17, 0, 8, 9, 0, 17 and 18 read back to back, each
       READ_LATENCY clocks after its address
     - every field against the lane's own state, 0 for pin 18, as untracked_through_ui
     - pass
   * - checker_moves (DR31)
     - tt, PRBS7 sent, the checker locked on pin 9 and moved to 17, 12 and 17 without a resync (the
       words of pins 9, 12 and 17 reach it through one, two and three chain registers)
     - no error counted after each move, the checker locked, one error injected on the new pin counted
       once and one on the old pin not counted, as untracked_through_ui
     - pass
   * - late_lane_failure (DR31)
     - tt, pin 17 given pin 8's skew and word slip and a stream two words late, so that its word delay
       would be three and it fails at its hand-off
     - no pin failed when FINISH begins, any_failed set in the clock in which train_done rises, the
       first STATUS word with train_done shows bit 4, FAILED reads 1, rx_valid low for 512 clocks after
       train_done, only pin 17 flagged
     - pass
   * - master_load (DR22)
     - ss and ff tables, held 1 us after lock
     - as dll_dead_zone, and the master line on the controller's code of the cycle before at every
       ck_dll edge (master_off_code 0)
     - pass, codes 278 and 620
   * - slave_load_order (DR14, DR24)
     - ss with a second training started by train_start, ff with one training
     - as untracked_through_ui and one code an update, and on every slave no mixed, early or invalid
       load and at least 3 coarse and 3 half boundary steps each way
     - pass, at least 8 coarse and 8 half steps each way on every line

The bench prints failures (cases with a miss), dll_failures (misses among dll_dead_zone,
calibration_unreachable and opposite_edge, the cases that judge dll_ctrl alone), master_load_failures
and load_order_failures (the cases of the same names), cases, unreachable_reported (calibration cases
that ended in lock_failed) and its CPU time, and writes each case's misses to cases.json in its
folder. ``--case NAME`` runs one case and ``--rtl FOLDER`` runs the bench on another copy of the RTL.
A run of its 43 scenarios on the present line's tables (``signoff sim
signoff/slice.toml logic --corner tt``, outside CI) found no failing case. A case that fails stays in
the count.

Each case below is shown to fail on a copy of rtl/ with a slip planted by a patch in tests/faults/.
tests/test_logic_faults.py applies each patch to a copy and runs the case there with ``--case`` and
``--rtl``, and the case must fail with the miss below.

.. list-table:: Planted slips
   :header-rows: 1

   * - Patch
     - Slip
     - Case and miss
   * - logic_master_walked.patch
     - code_dec walks the master line one code a ck_dll cycle
     - master_load, master line off the controller's code
   * - logic_walker_weight_after_turn.patch
     - slave_code drops the update without a load after a turn or fsel load
     - slave_load_order, weight-wire loads within two updates of their input's turn
   * - logic_walker_boundary_in_one_load.patch
     - slave_code steps across every boundary in one load
     - slave_load_order, loads that change a weight wire with a turn or fsel
   * - logic_lane_read_registered.patch
     - each lane registers its read word before the chain, so lanes 0 to 2 and 15 to 17 read in eight
       clocks against a READ_LATENCY of seven
     - register_round_trip, a field of pins 17 and 0 that differs from what the lane holds (pin 17's
       PIN_CODE reads 0 after STATUS)
   * - logic_checker_resync_one_clock.patch
     - the checker is held in resync for one clock after CHECK changes
     - checker_moves, errors counted after the moves from 17 to 12 (596) and from 12 to 17 (833); the
       move from 9 to 17 passes, because pin 9 leaves the chain at once and the empty words stop a relock
   * - logic_done_on_entering_finish.patch
     - train raises train_done on the clock after it enters FINISH
     - late_lane_failure, any_failed low when train_done rose, the first STATUS word with train_done
       shows no failed pin, rx_valid high for 511 of 512 clocks

Drift after training
--------------------

A growth of every line delay and of the untracked path moves the master to a lower code, and each slave
follows through its tracked part, round((2k + 1) · M / 4). The centres still move, because the line is
not linear. Where the steps near the lock point are larger than the mean, the master moves fewer codes
than the growth asks for (285 to 275 at 4.5% on the second cut's ss table, where a uniform line would move 12), and
the tracked part of each slave falls short of what its own codes need. The master also moves in whole
codes, and each of its codes gives a slave 1.25 codes at k = 2, so one code of the master moves a slave
by one or two codes wherever its local step lies. Neither effect depends on k or on rounding, and the
logic cannot remove them without knowledge of the table. The moves are bounded instead by the
retraining request, which must come before a centre has moved 3 ps. The retraining that follows its
grant puts every centre back (retrain_failure).

drift_after_training runs two scenarios on the line table of each corner, with the skews and slips of
seed 21.

.. list-table:: Scenarios of drift_after_training on each table
   :header-rows: 1

   * - Growth
     - Checked
   * - 4.5%
     - training as in untracked_through_ui, retrain_request set after the drift, the master at a lower
       code, user data error-free while it follows, one code an update on every line
   * - the largest growth that raises no request
     - the same training and steps, retrain_request clear, every centre within 3 ps of its trained place
       on either edge, the master at a lower code and trained within a code of the one that the growth
       was found from

The second growth is found before the run. The bench reads the threshold from slice_top.sv of the RTL
under test (2 to the power of the bits that the compare appends to master_change) and takes the code
nearest one period. It then raises the growth in steps of 0.01%, with
the relock search of retrain_failure, and runs the last growth below the threshold. The controller locks
anywhere in the detector's dead zone, so the trained and the relocked master may each land a code from
the nearest one (the tt and ss masters trained at 440 and 286 against 439 and 285). The threshold is
therefore taken against a change two codes larger and a trained code one lower, so that no lock inside
the dead zone raises a request. A table that is missing or cannot
be read fails the case without a simulation. The bench prints the growth, master codes, request and
largest centre move on each edge of every drift run, and writes them to drift.json in its folder.

On the present line's tables the case holds at 1/32 (``signoff sim signoff/slice.toml logic --corner tt``
outside CI, RTL in Icarus around the line model):

.. list-table:: Drift case on the present line's tables, threshold 1/32
   :header-rows: 1

   * - Table
     - 4.5%: master, request, largest move rising and falling
     - Largest growth without a request: master, largest move rising and falling
   * - tt
     - 440 to 421, requested, -2.34 and -2.08 ps
     - 2.82%, 440 to 428, -1.44 and -1.24 ps
   * - ss
     - 286 to 273, requested, -3.63 and -3.80 ps
     - 2.50%, 286 to 279, -1.41 and -1.50 ps
   * - ff
     - 660 to 632, requested, -1.38 and -2.05 ps
     - 2.90%, 660 to 642, +0.99 and +1.12 ps

A growth of 4.5% still moves a centre 3.8 ps at ss before the retraining that it requests puts it back.

On the second cut's tables (bow of 1.8 ps a segment at tt and 2.8 ps at ss) the case needed a threshold of
1/72 at ss, where the master may move 3 codes, and 1/52 at tt. The same bench on copies of rtl/ with the
threshold written as a product of the change and a divisor, taken against the code nearest one period,
gave:

.. list-table:: Second cut's tables: largest growth without a request, master after it and largest centre move (rising, falling)
   :header-rows: 1

   * - Divisor
     - tt table
     - ss table
   * - 32
     - 3.61%, 427, 3.71 and 3.12 ps
     - 3.63%, 277, 6.03 and 4.75 ps
   * - 48
     - 2.57%, 431, 3.16 and 2.95 ps
     - 2.23%, 280, 4.44 and 3.14 ps
   * - 64
     - 1.73%, 434, 2.29 and 2.09 ps
     - 1.80%, 281, 3.40 and 2.27 ps
   * - 72
     - as 64
     - 1.37%, 282, 2.91 and 2.28 ps
   * - 96
     - 1.17%, 436, 1.26 and 1.23 ps
     - 0.96%, 283, 2.07 and 1.65 ps

Scaling the whole code, round((c + u) · M / M0) - u with M0 the master at training, in place of the k
split moved a centre by 4.05 ps against 3.87 ps with the k split on the synthetic ss table at 4.5%
(Python, on the trained codes and relocked master of an earlier bench run). It was not built, since it
is no better and needs a divider.

The reset test (benches/reset.py, bench reset) runs slice_top in Icarus with tb/reset_tb.sv. All
clocks run, reset is asserted for 40 ns and released for 200 ns, and each of the 1,387 output bits is
checked in reset and after it. No bit was unknown at either point (0.4 s of CPU).

Running a scenario
------------------

One scenario is run on the RTL with

    python3 tb/run_scenario.py scenario.json result.json [--build FOLDER] [--trace TRACE.csv]

which builds slice_top and slice_tb into FOLDER (kept, and rebuilt only when a source has changed) or
into a temporary folder, runs the scenario and writes the result. It exits with 2 on a scenario that cannot be read and
with 1 on any failed simulation or a missing result. With --trace it also writes one CSV row at every
rising edge of the core clock from the end of reset, and the result is the same as without it.

.. list-table:: Trace columns
   :header-rows: 1

   * - Column
     - Meaning
   * - clock
     - core clocks after the end of reset
   * - locked, train_busy, train_done
     - the lock flag (master_valid), training in progress, training finished
   * - dll_code
     - code of dll_ctrl
   * - master
     - the core's master code, 0 until lock
   * - pin0 to pin17
     - each slave line's code

.. list-table:: Scenario fields
   :header-rows: 1

   * - Field
     - Meaning
   * - period_ps, ui_ps
     - strobe period and UI (250, 125)
   * - master_table_ps
     - 1024 delays of the master line above its zero-code delay, the first 0
   * - slave_table_ps
     - the same for the slave lines (optional, the master's by default)
   * - slave_table_fall_ps
     - 1024 falling-edge delays of the slave lines above their rising zero-code delay (optional, the
       slave table by default)
   * - replica_mismatch_ps
     - zero-code delay of the replica less the master's zero-code delay
   * - dead_zone_ps
     - full width of the detector's in-window zone
   * - untracked_ps
     - strobe receiver, slave zero code and clock buffers
   * - u_codes
     - value written to register U
   * - strobe_running
     - false stops ck_dll
   * - pins
     - 18 objects: skew_ps, eye_width_ps (0 or less is shut), word_slip (0 to 15), word_lag (0 to 2
       whole words of extra stream delay, optional, default 0), dbi (true for the bus-inversion slices 4
       and 13 only, optional)
   * - train
     - optional, default true; false locks and holds for hold_ns
   * - dbi, prbs
     - optional: bus inversion on (default false), PRBS7, 15 or 31 (default 7)
   * - hold_ns, data_words
     - optional: time held after lock without training or after a failed lock (1,000 ns); words of
       random data compared after each stage (40)
   * - events
     - optional list, in order after training: {"type": "drift", "factor", "settle_ns"} grows every line
       delay and the untracked path and sends random data for settle_ns; {"type": "retrain",
       "close_pin", "start"} writes retrain_grant (train_start with start true) and, with close_pin,
       shuts that pin's eye once the sweep has ended and opens it again after training
   * - prbs_inject, register_check
     - optional: {"pin", "count", "polys"} injects single-bit errors under each listed PRBS; true runs the
       register checks
   * - round_trip_reads
     - optional list of pins whose PIN_CODE and PIN_TRIM are read back to back after training
   * - checker_moves
     - optional list of pins: the checker is locked on the first with a resync while PRBS is sent, then
       moved to each of the others without one
   * - train_end
     - optional, true holds STATUS as the register address through the first training and watches its end

.. list-table:: Result fields
   :header-rows: 1

   * - Field
     - Meaning
   * - locked, lock_failed, master_code, lock_error_ps
     - state after lock, and the master's distance from one period in the tables
   * - lock_word_clocks, train_word_clocks, train_done
     - LOCK_CLOCKS, TRAIN_CLOCKS and whether training finished
   * - master_moves_after_lock, master_max_step_after_lock
     - master code changes after lock, and the largest of them
   * - stages
     - train and each event (drift_N, retrain_N): pins, aligned, latency_words, inversion_faults, and for
       events master_code, retrain_request, train_word_clocks
   * - pins
     - the last stage's pins: code, k, offset, slip, word_delay, centre_error_ps and fall_error_ps
       (sampling time of the rising and the falling edge less the eye centre, from the tables), failed,
       moved, largest_step (largest code change of the line in one core clock over the whole run), loads
       (the slave load monitor's counts over the whole run)
   * - master_off_code
     - ck_dll cycles in which the master line was off the controller's code
   * - controls_match_codes, aligned_during_drift, retrain_started, closed_in_phase, prbs_counts,
       register_misses
     - outcomes of the checks that the scenario asked for
   * - round_trip_reads
     - each read: pin, register, read (the word read), lane (the word that the lane's own state gives at
       the read) and steady (the lane's word unchanged over the read)
   * - checker_moves
     - each move: from, to, synced_before and errors_before, synced and errors after it, and the counts
       of an error injected on the new pin (new_pin_counted) and then on the old one (old_pin_counted)
   * - train_end
     - failed_at_finish (pins failed when the sequencer entered FINISH), any_failed and rx_valid in the
       clock in which train_done rose, status (the first STATUS word with train_done), failed_register
       (FAILED read after it) and rx_valid_clocks (clocks with rx_valid high in the 512 after it)

Lint and synthesis
------------------

make rtl lints every module with Verilator 5.046 (--lint-only -Wall, each module as top with every
file) and reads slice_top into Yosys 0.69 with read_slang, hierarchy -check, proc and check -assert.
Both pass without a warning. Two lint messages are switched off: in regs the upper 22 bits of
reg_write_data are unused (UNUSEDSIGNAL), because no register is wider than ten bits, and in
slice_pkg the marker word is unused (UNUSEDPARAM) when a module that never sends or looks for it is
linted as top.

The flow's synthesis at the slow corner (bench flow, CI run of 511cdc1) maps each pin_lane to 3,431 LVT
cells and the shared logic around the 18 lanes to 5,999, so the lanes hold about 91% of the cells. Before
the partition, a generic synth -flatten of slice_top gave 31,393 Yosys cells, 6,326 of them flip-flops,
with 1,280 cells and 285 flip-flops a lane.

Layout
------

slice_top goes through the kit's stock OpenROAD flow (ORFS, platform asap7) by flow/run_flow.sh, which
runs the flow's own Makefile twice. The first run hardens pin_lane as a block (flow/pin_lane/config.mk)
and writes its abstract, a LEF and a timing model for each corner. The second runs slice_top on
flow/config.mk with the 18 lanes as macros of that block (BLOCKS = pin_lane). Every path inside a lane is
timed in the lane's own run, and every path that crosses a lane's edge is timed again at the top on the
lane's model. Bench flow (benches/flow.py, in CI) and ``make flow`` run both on four threads and print
what benches/flow.py reads from the reports of both: worst setup and hold slack at the slow and fast
corners from the extracted routing (6_corner_slack.rpt, written by flow/corner_report.tcl), the derate
from the final SDC, the violations left by the last pass of detailed routing, the cells after
synthesis, the routed wire length, the CPU of every stage and the pins off the pin plan.

The strip is 720 um by 36.72 um, one 40 um slot a slice. Each lane is 38.88 um by 25.38 um and sits in
the bottom rows of its slot, above its analog slice, and the shared logic fills the rows above the
lanes. flow/lane_plan.tcl holds the lane's size, its M5 supply stripes and the places of its slice pins,
and the lane's own run, the top's macro placement (flow/macros.tcl) and the top's pin plan
(flow/pins.tcl) all read it, so that every slice wire drops straight down one M5 track from the lane to
the die's bottom edge. Lanes 9 to 17 are mirrored (MY), because their chains run right to left, towards
the middle.

.. list-table:: Flow set-up (flow/config.mk, flow/pin_lane/config.mk, flow/common.mk, their SDC files)
   :header-rows: 1

   * - Item
     - Setting
   * - Synthesis
     - Yosys with read_slang, abc at the slow corner (CORNER = WC), no half or full adder cells; the top
       reads the lane as a black box and keeps each half's broadcast stages (flow/synth_keep.tcl)
   * - Cells
     - the kit's LVT library (ASAP7_USE_VT = LVT)
   * - Timing corners
     - slow and fast (CORNERS), with the platform's WC and BC NLDM Liberty lists and the lane's models
   * - Derate
     - 5% early and late on cells and nets (set_timing_derate 0.95 and 1.05), in both runs
   * - Uncertainty
     - 20 ps setup, 10 ps hold, every clock
   * - Repair margins
     - lane 5 ps hold; top 30 ps setup and 20 ps hold
   * - Clock tree
     - built without the flow's own repair, then the SDC sourced again with propagated clocks and timing
       repaired (POST_CTS_TCL, flow/post_cts.tcl)
   * - Port budgets
     - counted from the mean arrival of each clock at the top's registers after the tree
   * - Top floorplan
     - die 720 um x 36.72 um, rows from 2.16 um, lanes placed by flow/macros.tcl, the reset synchronisers
       and the toggles behind gear_load placed in the middle of the strip (flow/anchors.tcl), fanout at
       most 24
   * - Lane floorplan
     - die 38.88 um x 25.38 um at a density of 0.5, routed on M2 to M5 so that the top can cross it from
       M6 up, the platform's block supply grid without its ring (flow/pin_lane/pdn.tcl)
   * - Pins
     - top: flow/pins.tcl (below); lane: flow/pin_lane/pins.tcl, slice buses at the bottom, broadcasts,
       words, clocks and resets at the top, chains at the sides where the neighbouring lane is

The clocks are ck1 (1 GHz), ck (500 MHz, declared as generated from ck1 and divided by two, so that the
core's toggles between them are timed), ck_dll (500 MHz) and wck (1 GHz). ck_dll and wck are asynchronous
to ck1 and ck, and every path between those groups goes through the Gray and two-flop synchronisers, so
each such path has a maximum delay of one ck1 period that ignores clock latency and no hold check. upw
and dnw arrive 100 ps after the falling edge of ck_dll, because pd_window's output flip-flops change on
that edge. Every other input and output of slice_top is given a quarter of its clock's period outside
the block. The lane's own SDC splits each path that crosses its edge with the top: a broadcast arrives
from a register up to three lanes away, and a chain passes through three lanes between two registers.

The pin plan gives each slice's line controls and words (slave_turn, slave_f, slave_fsel, slave_load,
tx_word, rx_word) the bottom edge straight below its lane, and each data pin's user data (tx_data,
rx_data) the top edge above its lane. Registers, status, ck1, ck and rst_n leave the top edge above the
middle, where the shared logic is, and the master DLL's controls, the detector's decisions, ck_dll and
wck leave the left edge, beside the strobe receiver and dll_master. measure/pin_plan.py checks a placed
DEF against this plan. ``make flow-pins`` runs the flow's pin placement step alone on slice_top's ports
and the flow's die, in a few seconds, and checks it, so that a slip in the plan is caught without a run
of the flow. The layout fault of the sign-off (tests/faults/flow_pins_slices_from_the_right.patch)
counts the slices from the right, and this check reports all 1,206 slice pins off the plan.

The lane and the top both route with no violation and positive slack at both Liberty corners. The
figures below come from bench flow in the CI script's run on a clean clone of commit 511cdc1 (four
threads), and are the smaller of the lane's and the top's where both report the figure.

.. list-table:: Routed figures (bench flow, CI run of 511cdc1, layout of the logic)
   :header-rows: 1

   * - Figure
     - Slow Liberty
     - Fast Liberty
     - Limit
   * - Worst setup slack, lane and top
     - +13.8 ps
     - +163.9 ps
     - at least 0
   * - Worst hold slack, lane and top
     - +17.6 ps
     - +3.4 ps
     - at least 0
   * - Derate, early and late, cells and nets
     - 5%
     - 5%
     - at least 5%
   * - Violations after detailed routing, lane and top
     - 0
     -
     - 0
   * - Cells after synthesis: one lane; the top without its lanes
     - 3,431; 5,999
     -
     - reported
   * - Routed wire: one lane; the top without its lanes
     - 12.75 mm; 130.85 mm
     -
     - reported
   * - Ports off the pin plan
     - 0
     -
     - 0 (own check)

Four runs of the partitioned logic were made outside CI on four threads before the bench was added to
CI, each with the lanes on the slices' pitch. The first three routed with no violation but missed
timing at the top, and the design failure notes on the flow give each cause and fix.

.. list-table:: Runs of the partitioned flow outside CI (worst slack at the top, slow Liberty)
   :header-rows: 1

   * - Run
     - Setup
     - Hold
     - Change after it
   * - first
     - -501.9 ps
     - -81.6 ps
     - a fanout bound of 24, so that the repair builds each reset's buffers as a tree
   * - second
     - -169.4 ps
     - -58.5 ps
     - reset synchronisers and toggles anchored in the middle of the strip, ck1, ck and rst_n at the
       middle of the top edge, repair margins of 30 ps (setup) and 20 ps (hold)
   * - third
     - +10.3 ps
     - -34.9 ps (-9.8 ps fast)
     - the top repairs again on its global routes, where the clock trees are routed
   * - fourth
     - +13.8 ps
     - +17.6 ps
     - none (every slack positive, +3.4 ps of hold at the fast Liberty in the lane)

The CI run of 1a1438b, on the set-up before the top repaired on its global routes, ended at -19.8 ps of
hold slack at the slow Liberty, and its flow rows then stood in signoff/pending.

The flow costs more than twice its allotment of 45 core-minutes. The CI run took 118.0 core-minutes,
of which the top's detailed routing took 91.2, and the fourth run outside CI, on a host that other jobs
loaded, took 142.5 (design failure note "logic: the OpenROAD flow costs more than twice its CPU
allotment", with the top's wire broken down by signal). The top's routes carry about 131 mm of wire
against about 60 mm planned, 61 mm of it the user data and bus inversion between each byte's lanes and
its encoder, and 33 mm the broadcasts and their stages. The CPU stands in signoff/pending (review_DR19
and review_DR30) until that wire is shortened.

Before the partition, three set-ups of one logic were run outside CI and each stopped after the first
pass of detailed routing, at 187, 137 and 110 core-minutes: the first logic on one 128 um die (55,538
LVT cells, 14,534 violations left), the leaner logic on the same die (35,927 cells, 9,266 violations
left), and the leaner logic with its lane hardened once and placed 18 times in a 392 um strip (8,091
violations left). In that strip about 100 controls were broadcast to every lane and about 80 state bits
of each lane came back to the shared logic, 281 mm of wire in all.
