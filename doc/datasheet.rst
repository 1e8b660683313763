=====================================
Aegdel datasheet
=====================================

1. Description
==============

Aegdel is a digital delay-locked loop on SKY130 at 1.8 V. It deskews the
fabric clock of a network-on-chip switch against the switch's clock tree for
any input from 400 to 800 MHz. The input clock passes a receiver and clock
gate, a coarse line of 64 NAND delay cells with even and odd tap trees, one
fine stage loaded by 32 switched MOS capacitor units (latched on the tap
select's retiming clock) and a tapered output buffer,
and then enters the tree. The tree's returning clock passes an identical
receiver and meets the input at a precharge phase detector with an isolated
reset. Logic clocked at one eighth of the input, from a TSPC divider, turns
the detector's decisions into coarse and fine codes. The loop settles where
the delay from clk_in to the tree leaf is a whole number of periods.

2. Pins
=======

The analog top (circuits/aegdel_analog.spice) has the pins below. Buses are
separate nodes, least significant bit first.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - clk_in
     - in
     - 1
     - input clock, 400 to 800 MHz
   * - clk_out
     - out
     - 1
     - deskewed clock into the tree, 250 fF
   * - clk_fb
     - in
     - 1
     - clock returning from the tree's leaf
   * - gate_en
     - in
     - 1
     - opens the clock gate, synchronised inside on clk_in's falling edge
   * - pd_clear
     - in
     - 1
     - every toggle clears the detector's decision latches
   * - even, odd, use_odd
     - in
     - 5, 5, 1
     - tap code: tap 2*even, or 2*odd+1 when use_odd is high
   * - load
     - in
     - 1
     - toggles with every change of use_odd or fine; use_odd and fine are
       captured together on the second or third retiming edge after it
   * - fine
     - in
     - 6
     - fine code; bits 0 to 4 switch 1, 2, 4, 8 and 16 capacitor units and
       bit 5 one more, so codes 0 to 31 are binary and code 32 sets all six
   * - lead, lag
     - out
     - 1 each
     - detector decisions: clk_fb late, clk_fb early
   * - clk_div
     - out
     - 1
     - clk_in divided by 8, the logic's clock
   * - closed
     - out
     - 1
     - high while the clock gate is closed
   * - vdd, vss
     - supply
     - 
     - 1.8 V +-5 %

The logic (rtl/aegdel_logic.sv) has the ports of the architecture's logic
table. Its registers are listed below, behind a four-phase handshake
(reg_req, reg_ack) from the host's own clock domain.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
   * - 0
     - control
     - bit 0 run, bit 1 code override
     - run 1, override 0
     - read and write
   * - 1
     - coarse override
     - 5:0
     - 0
     - read and write
   * - 2
     - fine override
     - 5:0, count 0 to 32
     - 16
     - read and write
   * - 3
     - K, fine steps in one coarse step
     - 7:0
     - 21
     - read and write
   * - 4
     - vote threshold
     - 3:0
     - 6
     - read and write
   * - 5
     - status
     - bit 0 locked, bit 1 cal_fail, bit 2 stby_ack
     - 0
     - read
   * - 6
     - coarse code
     - 5:0
     - 0
     - read
   * - 7
     - fine count
     - 5:0
     - 0
     - read

A write of 3 to address 0 loads the override codes and starts tracking with
the K register taken as measured. A write of 1 restarts a stopped or failed
loop from the cold start, and a write of 0 stops the loop and holds its codes.
Calibration and the first handoff write K, and a host write of K counts as a
measured value for handoffs (not for the park rule).

3. Operation
============

The loop starts by itself when reset is released. A coarse search from tap 0
moves in strides of two taps, one fresh decision each, until the decision
turns from lag to lead after at least one lag. It steps back one stride and
repeats in single taps. A bracket below tap 8 is passed over for the next
one, a period later, and strides stop at tap 60, so both codes the loop may
park on keep four taps to either end of the line. A two-tap stride moves both
tree indices, so the idle tree stays one tap from the active one and the
2:1 select never joins taps half a period apart. A fine binary search finds
the lock point at the coarse code below the bracket, and a second one at the
next lower tap measures K when the first lock point plus K fits in the fine
range. A search that ends at either end of the range with every decision the
same has measured nothing. The loop parks at whichever of the two lock points
puts the fine code nearer 16, a tie going to the higher fine code because
the loop delay grows as the die warms, and tracks. cal_fail is raised when
the search runs off the top of the line or when the fine range is below one
coarse step.

Where no K was measured, the cold start writes an estimate halfway between
30 and the lower bound its decisions give, and K counts as unmeasured. The
first handoff uses the estimate, and the logic then walks the new tap one
fine step a decision to the same edge of the dead zone that tracking left on
the old tap, which gives K without the zone's width. Every estimate counts as
wide, so the lock flag falls at that handoff, before the new code reaches the
line, and rises three or four windows after the walk. Where the lower bound
alone reaches 30, cal_fail is raised at calibration and the flag never
rises. A lock point near fine 5 gives the same decisions for a fine range
that spans one coarse step as for one that doesn't, so a range that is too
short is found by the walk, which runs off the range and raises cal_fail. A
learned K outside 12 to 30 raises cal_fail as status, with tracking running
and the lock flag low.

The logic samples the decision latches through two flops once a divided
cycle and toggles pd_clear right after each sample. Four decisions after a
code move are dropped, because the move reaches the line three input
periods after the divided edge and the detector a whole loop (up to 12.5 ns
at ss) and the detector's latency later. Tracking moves the fine code one
step when at least 6 of a window of 8 fresh decisions agree, so the fastest
correction is one step per 12 divided cycles. At either end of the fine range the tap moves by one and the
fine code by K the other way. The idle tap tree is set one cycle ahead, and
use_odd and the fine code are captured together inside the tap select and
the fine stage on a retiming edge, when both tree outputs are low, so
no output pulse is shortened. The lock flag watches the combined code (tap
times K plus fine), rises after three windows within one step, and falls
after four consecutive windows that each move the code the same way. A loss
of lock starts the wake search from the present codes, and a handoff that
would reach either end of the line restarts the cold start.

On a standby request the logic finishes the present vote window and any
register handshake, raises stby_ack, drops run and holds both codes, and the
gate closes. A request before the first lock stops the start-up, which
begins again on wake. On wake the gate reopens and the logic searches the
combined code from the held codes with a step of 16 fine steps that halves at
each reversal, one fresh decision at a time. At a step of 8 or more a
decision of neither side keeps the direction and halves the step. A clean
reversal is taken from the window just before the first fresh one, since
that window can only add decisions on the new code to decisions that repeat
the last move. At a step of 4 or less a decision of neither side, or a
reversal at a step of 2 or less, ends the search, and the lock flag rises as
tracking resumes.

The sequences take the divided cycles listed below, from the logic bench
(RTL around the model on its fifteen lines).

.. list-table::
   :header-rows: 1

   * - Sequence
     - Divided cycles
   * - first code move after reset release
     - 4
   * - two-tap stride, with its fresh decision
     - 5
   * - fine search decision
     - 5, at most 5 a search
   * - lock flag after parking
     - about 36 (three windows)
   * - cold lock, logic bench at 800 MHz
     - 76 to 143
   * - cold lock, logic bench at 400 MHz
     - 106 to 216
   * - learning walk after a handoff with an estimated K
     - 10 to 45
   * - standby entry to stby_ack
     - 2 for the synchroniser, then up to one window (8, or 13 with a handoff)
   * - wake to first decision
     - 3 to leave standby, then 5
   * - wake search decision
     - 5, or 6 when it crosses a tap

4. Interface timing
===================

The bench fixtures set the edges at the pins. clk_in is driven by a
sky130_fd_sc_hd__clkbuf_8 through a pi wire of 50 ohm and 2 x 40 fF, which
gives a 174 ps edge (10 to 90 %) at tt and 243 ps at ss. The tree is four
sky130_fd_sc_hd__clkbuf_16 with pi wires of 60 ohm and 2 x 50 fF and a
150 fF leaf, which gives 269 ps at clk_fb at tt and 373 ps at ss. These are
scratch-deck figures of the gate design (schematic).

5. Characteristics
==================

The characteristics below are from the schematics with junction areas and
estimated wire loads, at 800 MHz unless stated. A run named ``ciB:BENCH``
is that bench inside ``signoff run signoff/aegdel.toml`` at the corner of
its column, in the clean-clone CI run of commit 6e08f87 at the converged
time steps. The loop figures come from the loop bench's settling run
(receivers, detector and tree on transistors, forward line and divider
modelled from that corner's open-loop runs of the transistor path at the
codes the run visits) and its check run (every block on transistors at
static codes).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_025C_1v80
     - ss_n40C_1v71
     - ff_125C_1v89
     - Limit
     - Run
   * - Line range, ns
     - 6.72
     - 8.66
     - 5.69
     - at least 2.5
     - ciB:line
   * - Fine range over the largest coarse step
     - 1.674
     - 1.395
     - 1.790
     - at least 1.0
     - ciB:line
   * - Largest fine step, codes 32 down to 0, ps
     - 6.04
     - 8.00
     - 6.15
     - at most 15
     - ciB:line
   * - Fine steps the wrong way
     - 0
     - 0
     - 0
     - none (own row)
     - ciB:line
   * - First edge after a fine change against its settled delay, fine steps
     - 
     - 0.092
     - 0.004
     - at most 1 (own row)
     - ciB:fine_first_edge
   * - Narrowest output pulse across handoffs and one-tap moves, ps
     - 426.3
     - 431.6
     - 438.2
     - 
     - ciB:line_handoff
   * - Largest period error across a handoff, fine steps
     - 0.21
     - 0.35
     - 0.57
     - at most 1 (own row)
     - ciB:line_handoff
   * - The same, code launch swept across one period, fine steps
     - 
     - 0.44
     - 
     - at most 1 (own row)
     - ciB:line_handoff_sweep
   * - Detector dead zone, worse side, ps
     - 5.9
     - 8.1
     - 1.9
     - at most 15
     - ciB:detector
   * - Dead zone over 10 mismatch samples, ps
     - 4.5 to 13.3
     - 
     - 
     - at most 15
     - ciB:detector
   * - Dead zone edges at the pins, detector bench, ps
     - -8.0 and +2.8
     - -17.1 and -1.1
     - -3.9 and -1.1
     - 
     - ciB:detector
   * - Dead zone edges at the pins, loop bench sweep, ps
     - -8.1 and +3.1
     - -17.0 and -1.0
     - -4.1 and -1.0
     - 
     - ciB:loop
   * - Divide ratio at 400 and 800 MHz
     - 8
     - 8
     - 8
     - 7.99 to 8.01
     - ciB:divider
   * - Static phase error at the pins (larger of settled error and wider edge), ps
     - 8.1
     - 17.0
     - 4.1
     - at most 25
     - ciB:loop, settling run and sweep
   * - Lock (settling run locked, check run right at both codes)
     - 1
     - 1
     - 1
     - 1
     - ciB:loop
   * - IP power at 800 MHz with 250 fF, mW
     - 3.40
     - 2.90
     - 4.06
     - at most 8 (tt)
     - ciB:loop, check run
   * - Model against transistors on the settling run's phase step, %
     - 22.1
     - 5.6
     - 8.6
     - at most 20 (missed at tt)
     - ciB:loop, model and schematic
   * - Standby current with clk_in at 800 MHz, uA
     - 13.3
     - 
     - 
     - at most 20
     - ciB:standby
   * - Narrowest pulse at clk_gated as the enable edge is swept, ps
     - 609
     - 
     - 
     - 
     - ciB:standby

Every figure above names its run, all of the present design. The static
phase error bounds where the loop can rest, since it rests anywhere inside
the dead zone whatever the tree delay; the settled errors were 6.4, 16.1 and
2.4 ps with clk_fb early at every corner. The power is the IP supply's mean
in the check run's early case. Off fine units hold their plates at the
supply, so no edge depends on the code before it.

The model rows come from the model bench (ciB:model), with the model's
parameters from that run's block runs of the schematics at the corner. The
model's fine curve is measured at taps 4 and 20 and interpolated by tap. Relock is the worst of 400 and 800 MHz, the lock point near
each end of the line, and +40 and -40 C of drift in standby where the range
allows (only +40 C at ss and only -40 C at ff).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_025C_1v80
     - ss_n40C_1v71
     - ff_125C_1v89
     - Limit
   * - Cold lock from reset at 400 MHz, us
     - 2.67
     - 1.97
     - 1.89
     - at most 20
   * - Cold lock from reset at 800 MHz, us
     - 1.27
     - 0.98
     - 0.95
     - at most 20
   * - Relock after wake with 40 C of drift, ns
     - 740
     - 700
     - 920
     - at most 1000

The logic's flow and the detector's layout are not built yet and stand in
signoff/pending. Random jitter at 800 MHz is estimated at 2.86 ps rms at
tt, 3.66 ps at ss and 1.92 ps at ff from .noise at each gate's switching
point and its simulated slope on the schematic (runs jit_tt, jit_ss and
jit_ff, design notes, section 3.7), so the stretch row of 3 ps is missed
at ss.

6. Integration notes
====================

The lock flag is the fabric's sign that clk_out may be used. It is low
through the cold start, which takes about 1 to 3 us on the model (table
above), and through a relock after wake. Strides of two taps move the output
edge by up to two coarse steps at once before the first lock. A handoff
while tracking moves one output period by at most 0.21 fine steps at tt,
0.35 at ss and 0.57 at ff (ciB:line_handoff, schematic), and a first handoff
made with an estimated K can move the edge by more, with the lock flag low
(section 3). A register write of 0 to the control register stops the loop and holds its
codes, and a write of 1 restarts it from the cold start.

The standby current is specified at the typical corner. The block benches
run once at the range crossings (doc/crossings.rst, schematic) gave 14.2 uA
at ss, 1.71 V and 125 C, but 47.2 uA at ff, 1.71 V and 125 C, 62.3 uA at ff,
1.89 V and 125 C with passives opposite the transistors, and 32.6 uA at ff,
1.89 V and -40 C, so a standby power budget for a fast die should allow
about 70 uA. Much of the cold figure is the detector's up_b and dn_b, which
float while both of its clocks are stopped (in signoff/pending). Every other
block row held at every crossing.
