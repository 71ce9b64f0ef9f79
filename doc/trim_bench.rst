Trim bench
==========

The trim bench measures what calibration needs and what it leaves behind:
each row's untrimmed offset, the size of one trim step, the regeneration time
constant, the codes that the sequencer's round rule finds on the transistors,
each row's least winning lead after trim, and a noise estimate. From these it
prints the detectability that the specification holds to 3 mV.

It is the command bench ``trim`` in the models configuration, run as
``python3 -m dapsel.trim`` once for each corner and mismatch sample. Its
``cell`` key lists ``wta_array``, the five leaf cells and the three kit cells
of its own testbench (``sky130_fd_sc_hd__buf_2``, ``__inv_2`` and
``__inv_1``), so signoff puts all of them into ``$SIGNOFF_NETLIST``. The deck
takes ``wta_array`` from that netlist alone, which makes it the extracted
array once the array has a layout. Only ``dapsel_core`` is included from
``spice/``. A unit test checks that the deck defines no ``wta_array`` of its
own.

One session
-----------

Every simulation of a run happens in one ngspice session, driven through
libngspice from Python. The deck is parsed once, so the mismatch draw of the
sample stays the same for every frame. Between frames only bench sources are
changed with ``alter``. We checked this by repeating one row's search after 56
other frames, which gave the same lead to the last digit. For the same
reason a frame whose sources match one already simulated in the run gives
the same record, and it is not simulated again. The frame with every input
equal comes up this way in most rows' untrimmed searches.

Each frame is one 120 ns transient. The clock is high for 20 ns (preset),
then falls with a 1 ns edge and the rows have 100 ns to decide. The
operating point at the start of every frame is taken with preset asserted,
so every frame starts from the same state, and a short preset does what a
long one would because every node is already at its DC value. On the chip a
frame follows a decided frame instead, and with the switched tails the bias
nodes (vb with its decoupling capacitor, vbdac and vc) need not be where the
operating point puts them. The start check (item 7 below) measures what that
does to a lead.

Close to a row's threshold the latch takes long to decide. With a 150 ns
window, the latest crossing of any win came 57 ns after release at tt with
nominal devices and 81 ns at ff_hot (seed 1 and the start of seed 2). A frame is therefore
checked at its end: unless the lowest out is at least 0.5 V below every
other out, the latch has not decided for good, and the frame is simulated
again with 200 ns to decide, the window that every frame had before. Both
transients count as frames, and ``searches.log`` has a line for each such
frame.

The maximum time step is 2 ns, which is tighter than the 5 to 10 ns that we first
budgeted frames with. The decision is a difference of a few mV on a fast
common fall, and ngspice's step control does not see it. On one sample at tt
a 5 ns step moved a row's threshold by 0.19 mV, a 10 ns step by 0.9 mV, and
2 ns stayed within 0.01 mV of a 0.2 ns run. The cost of a frame is mostly
its time points, about 5 ms each at tt, while the operating point adds only
about 0.06 s. That is why the frame was shortened rather than its step
widened.

Testbench
---------

========================  ==============================================================
Pin of dapsel_core        Driven by
========================  ==============================================================
in[7:0]                   bench source through 10 kOhm, with 50 fF to ground
vcal                      1.15 V through 1 kOhm
iref                      10 uA into the pin
preset_b                  clock with 1 ns edges, sky130_fd_sc_hd__buf_2, then __inv_2
cal, trim[39:0]           bench sources directly, static within a frame
win[7:0]                  each loaded by a sky130_fd_sc_hd__inv_1
========================  ==============================================================

Frames are judged by the same function as in the frame benches, with the
end of the frame as the sampling moment. A frame counts as a win for a row
only when that row's win ends above vdd/2 and no other win crosses vdd/2 at
any time in the frame.

Measurements
------------

Leads are found by bisection to 0.05 mV. The reported lead is the smallest
one that was simulated and won. The first bracket's ends are not simulated.
When every trial in it wins, or every trial loses, the search goes on
outwards over twice the width, at most twice. A row that still has no lead
prints no figure, and every worst that depends on it is left out with a line
that says why.

1. Untrimmed offsets, codes at 16, seven inputs at 1.15 V and one ahead. The
   bracket is -3.2 to 9.6 mV (8 frames a row, or 7 when the frame with
   every input equal has been simulated already). It reaches further up than
   down because every row except the favourite needs a positive lead, which
   is the favourite's margin over it.
2. Trim step, row 0 at code 15 with the others at 16, bracketed from its
   lead at code 16 up to 3.2 mV above it (6 frames). The difference of the
   two leads is ``lsb_mv``.
3. Regeneration, one frame with row 0 at 1 mV above its lead at code 16,
   with a 0.1 ns step. The split is the mean of the other seven outs less the
   winner's out. An exponential is fitted to it from the losers' trough to a
   split of 100 mV. The split is not a pure exponential (on one sample at tt
   the local time constant went from 2.7 to 4.0 ns across the window), so
   ``tau_ns`` is an average over that window. The same frame gives the
   winner's decision time and the split at that moment, which set the
   model's swing and gain.
4. Calibration, inputs tied to vcal by cal and every code at 16. Each round
   is one frame. When exactly one win is high at the end of the frame, that
   row's code drops by one (saturating at 0) and the row is marked. Any other
   pattern changes nothing. The search stops when every row has been marked,
   or after 64 rounds, and keeps the codes. ``rounds`` is the round in which
   the last row was first marked, or 65 when the cap stopped it.
5. Leads after trim, at 1.0 V and at 1.29 V, with the searched codes. At
   1.0 V each row's bracket is about three trim steps wide (a power of two
   times 0.05 mV) and centred on the median of the rows already found. At
   1.29 V it is 0.4 mV wide around the same row's lead at 1.0 V, because the
   tail current fixes the input devices' operating point and the offsets
   hardly move with the common mode (within 0.1 mV on the ten runs below).
6. Two spots after trim, with the searched codes. A spot across two
   neighbouring columns puts one row at 1.300 V and its neighbour at
   1.297 V, with the six other rows at 1.0 V. Every pair of neighbours (rows
   0 and 1 up to rows 6 and 7) is run in both orders, 14 frames in all, and
   a frame is correct when the brighter row wins. ``two_spot_fraction`` is
   the share of correct frames, and ``two_spot_trough_v`` the lowest out of
   any loser over the 14 frames, which is the dimmer bright row's dip.
   Then the two-spot split: for each pair, the least split of the brighter
   row above the dimmer one that wins, found by the same bisection to
   0.1 mV with the searched codes. The first order of a pair (row N above
   row N+1) is bracketed around the difference of the two rows' leads after
   trim at 1.29 V, the level nearest the spot's. That difference is a poor
   guess with mismatch, because the split also depends on the mismatch of
   the two loads that the pair shares, so the bracket is widened with the
   spread of the untrimmed offsets. Its width is the power of two times
   0.1 mV nearest to three times ``offset_sigma_mv``, and never less than
   1.6 mV (1.6 mV with nominal devices, 3.2 or 6.4 mV on the samples). The
   reverse order is bracketed 0.4 mV wide around minus the first order's
   split, because the pair's offset changes sign with the order, and widens
   up to four times when the bracket does not hold it. This takes 4 to 6
   frames a pair in the first order unless the bracket misses, and 2 to 3
   in the reverse. ``split_rowA_over_rowB_mv`` is
   each order's split and ``two_spot_split_mv`` the largest of the 14, the
   figure that a user of a spot sensor reads: a pair of neighbouring
   columns further apart than it is always named right, on that sample.
   A negative split means the brighter row wins even a little below its
   neighbour. A pair without a split in the widened brackets leaves the
   figure out, which fails its row.
7. Start check, row 0's search of item 1 again, with every frame preceded
   in the same transient by one chip frame of the same inputs. The chip frame
   is 1 us long with preset for its first 500 ns, as in the frame benches.
   Then come 200 ns of preset and the bench's 100 ns to decide, so the
   judged frame starts from the state that a decided frame leaves. Only that
   second frame is judged, from 1 us to the end of the record, and a record
   whose chip frame does not release exactly once fails the run. The search
   is bracketed 0.4 mV wide around the lead of item 1 and widens up to five
   times, which reaches further than the bracket of item 1. It takes 3
   frames of 1.3 us when the figure comes out between -0.10 and 0.15 mV.
   ``start_lead_error_mv`` is this lead less the lead of item 1. Both leads
   lie on the same 0.05 mV grid, so a figure of -0.05 to 0.05 mV holds the
   true difference within 0.1 mV.
8. Noise estimate, described below.
9. ``detectability_mv`` is the largest lead after trim, over every row and
   both common modes, plus three times ``noise_block_uv``.
10. The model's own trim run. The bench writes the model's parameters from
    the figures above into ``model.txt`` in its run folder, runs the
    sequencer around dapsel_model in Icarus (calibration, then the leads
    after trim at both common modes to 0.05 mV), and prints the model's
    detectability and its difference from the transistors'. The model notes
    (Real-number model) describe the extraction.

The brackets after trim are centred on the other rows' leads rather than
predicted from the codes and the measured step. On the first DAC, whose
midscale step was uneven (see the failure notes), a prediction missed the
simulated lead by up to 4 mV. With the DAC of repeated units it would do
better, but the median bracket costs no more frames.

Noise estimate
--------------

ngspice's devices make no noise in a transient, so the noise is an estimate
from ``.noise`` and is printed as one. It is the input-referred noise of row
0 against row 1, ``v(out0, out1)`` referred to row 0's bench source, with all
inputs at 1.15 V, codes at 16 and preset released.

With mismatch the released latch has no balanced DC solution. The operating
point lands on one of several partly latched states (on one sample at tt,
outs from 0.39 V to 1.79 V), so the estimate is taken at the symmetric point
of nominal devices instead. The bench switches mismatch off with
``alterparam`` and ``reset`` for this last analysis only, after every frame,
and checks that all eight outs agree within 1 mV. The analysis uses the
Sparse solver because KLU aborts ``.noise`` in this ngspice.

``noise_source_uv`` includes the 10 kOhm source resistors.
``noise_block_uv`` is the same analysis with their noise switched off
(``noisy = 0``), and only it enters the detectability. The bench fails when
switching the resistors' noise off lowers nothing.

The density is integrated from 1 kHz to the noise bandwidth of the decision
window. The rows integrate their input current evenly during the common fall
(``fall_ns``, from preset release to the losers' trough), and after the
trough a later input counts less by exp(-t/tau). For white noise this
weighting has the bandwidth

    B = (T_fall + tau/2) / (2 (T_fall + tau)^2)

which is about 40 MHz at tt (T_fall = 6 ns, tau = 4 ns). Noise below 1 kHz
changes much more slowly than a frame and is counted as offset drift, not as
noise. Both ``fall_ns`` and ``tau_ns`` come from the regeneration frame of the
same run, with mismatch.

Figures
-------

========================  =====  ====================================================
Figure                    Unit   Meaning
========================  =====  ====================================================
offset_rowN_mv            mV     Row N's least winning lead, untrimmed, 1.15 V
offset_max_mv             mV     Largest of the eight
offset_sigma_mv           mV     Sample standard deviation of the eight
lsb_mv                    mV     Row 0's lead at code 15 less its lead at code 16
tau_ns                    ns     Regeneration time constant
fall_ns                   ns     Preset release to the losers' trough
rounds                           Rounds used, 65 when the cap stopped the search
code_min, code_max               Lowest and highest code left
code_rowN                        Row N's code after the search
lead_1v00_rowN_mv         mV     Row N's least winning lead after trim, 1.0 V
lead_1v00_max_mv          mV     Largest of the eight at 1.0 V
lead_1v29_rowN_mv         mV     As above at 1.29 V
lead_1v29_max_mv          mV     Largest of the eight at 1.29 V
two_spot_fraction                Share of the 14 two-spot frames that the brighter row won
two_spot_trough_v         V      Lowest loser out in the two-spot frames
split_rowA_over_rowB_mv   mV     Least split of row A above its neighbour B that wins after trim
two_spot_split_mv         mV     Largest of the 14, every neighbouring pair in both orders
start_lead_error_mv       mV     Row 0's untrimmed lead after a chip frame less its lead from the operating point
noise_bandwidth_mhz       MHz    Upper end of the noise band
noise_block_uv            uV     Block's own input-referred noise (estimate)
noise_source_uv           uV     The same with the source resistors (estimate)
detectability_mv          mV     Largest lead after trim plus 3 times noise_block_uv
trough_split_mv           mV     Split at the trough in the regeneration frame
model_swing_mv            mV     Split when the winner's win crosses vdd/2, the model's swing
model_gain                       The model's gain, which gives the frame's own decision time
model_rounds                     The model's rounds, 65 when the cap stopped the search
model_code_rowN                  Row N's code after the model's search
model_lead_max_mv         mV     The model's largest lead after trim, both common modes
model_detectability_mv    mV     The same plus 3 times noise_block_uv
model_error_mv            mV     Model detectability less the transistors', absolute
frames                           Transient frames simulated in the run
cpu_s                     s      CPU time of the run
========================  =====  ====================================================

The bench exits non-zero when ngspice reports an error, a transient stops
short, or a waveform is empty or not finite. A row without a lead is not a
failed simulation, so it only leaves its figures out. When a model
parameter has no figure, Icarus is missing, the model fails to compile or
stops with $fatal, or its output has a line that cannot be read, the model's
figures are printed as not printed, with the reason.

Runs
----

These are the runs of ``signoff run signoff/dapsel.toml`` in the ``.ci/run``
of commit 31f8ce8, on the extracted array, five mismatch samples at each corner
(seeds 1 to 5). Values are the range over the samples.

=====================  ================  ================  ================
Figure                 tt                ss_cold           ff_hot
=====================  ================  ================  ================
offset_sigma_mv        1.16 to 2.50      0.89 to 2.14      1.54 to 2.91
offset_max_mv          3.60 to 7.40      2.70 to 6.25      4.10 to 8.65
lsb_mv                 0.85 to 1.00      0.75 to 0.85      0.95 to 1.15
tau_ns                 2.73 to 4.07      2.16 to 3.18      4.02 to 6.12
rounds                 18 to 46          20 to 47          18 to 45
code_min               7 to 12           7 to 12           7 to 12
lead_1v00_max_mv       0.65 to 1.35      0.70 to 1.18      0.95 to 1.32
lead_1v29_max_mv       0.78 to 1.35      0.70 to 1.27      0.95 to 1.38
noise_block_uv         150 to 173        130 to 147        147 to 174
noise_source_uv        194 to 224        174 to 195        188 to 222
detectability_mv       1.23 to 1.80      1.12 to 1.69      1.44 to 1.82
two_spot_fraction      0.929 to 1        1 to 1            0.929 to 1
frames                 175 to 203        175 to 204        175 to 202
cpu_s                  212 to 250        203 to 247        204 to 242
=====================  ================  ================  ================

Every sample meets the 3 mV limit, and none meets the 1.5 mV stretch goal at
ff_hot. The untrimmed offset sigma is above the 1.5 mV we budgeted, because
the loads were made small for the decision time. That costs rounds (up to 47
of 64) but not detectability. The block's noise estimate is 1.3 to 1.7 times
its 0.10 mV budget.

When the two-spot frames were first added, before they ran in CI, the
following runs were made. With nominal devices at tt
(``signoff sim signoff/dapsel.toml trim --corner tt --samples 0``) all 14
were won by the brighter row, with the dimmer bright row dipping to 1.000 V,
in 165 frames and 139 s of CPU. Every other figure of that run equals the
same run before the frames were added, to the last printed digit. With
mismatch at tt (``signoff sim signoff/dapsel.toml trim --corner tt --samples
2``, seeds 1 and 2) the brighter row won all 14 frames on both samples, and
the lowest loser out was 0.914 V and 0.954 V. Seed 2 is the sample on which
the untrimmed twospot bench lost a frame. Detectability came out at 1.711 and
1.365 mV, inside the tt range of the table above.

The two-spot split was added at commit 12b6271. In ``signoff run
signoff/dapsel.toml`` at commit ae2d130 (the same five seeds a corner) it
came out at 1.45 to 5.45 mV at tt, 1.73 to 5.05 mV at ss_cold and 2.30 to
6.50 mV at ff_hot, over the 3 mV of its row (the cause is in the failure
note, Two-spot frames after trim). Its search took 62 to 89 frames a run, about 5 a pair, and the runs grew to 262
to 297 frames and 409 to 521 s of CPU (215 frames and 319 s with nominal
devices at tt). Every other figure of the trim summary in the datasheet
equals that of the .ci/run of commit eaa5ae9.

The start check was added with the switched tails. ``make crossings`` at
commit cc8bdbd gave 0 to -0.050 mV at every crossing, with nominal devices
and on seeds 1 and 2. An earlier ``signoff sim signoff/dapsel.toml trim
--corner tt --samples 2`` at commit e7b8187, whose drawing of the array did
not yet pass LVS, gave 0.000 mV with nominal devices and -0.050 mV on seeds
1 and 2, and a search to 2.5 uV on seed 1 there put row 0's lead at 1.875 mV from the operating point and 1.814 mV after a
chip frame. The two starts differ mostly in vc. With the tail switch open,
vc is charged only by the input devices, whose current falls as vc rises, so
it creeps towards the 0.89 V of the operating point and had reached only
0.68 V at the end of the 200 ns preset that followed the chip frame. Within
2 ns of release the tails pull vc down to about 0.34 V from either start,
and vb and vbdac differ by less than 0.3 mV, so the lead moves by 0.06 mV.

Frame cost
----------

The trim runs are most of the CPU time of CI, so their frames are budgeted.
In the ``.ci/run`` of commit a7df6b3, each frame was 400 ns with a 200 ns
preset, and the sixteen trim runs took 215 to 297 frames and 370 to 586 s of
CPU. The runs below were made with ``signoff sim signoff/dapsel.toml trim
--corner C --samples 5``, which runs seeds 1 to 5 and then the corner with
nominal devices, with the bench of commit 7af2613. Seeds 1 and 2 at ss_cold
and ff_hot started while the bench differed from it only in comments and in
the wording of one log line.

===============  =============  ==============  ==========  ===========
Run              Frames before  CPU before (s)  Frames now  CPU now (s)
===============  =============  ==============  ==========  ===========
tt, nominal      215            370.3           199         167.4
tt, seed 1       272            427.8           251         179.9
tt, seed 2       271            427.6           246         189.3
tt, seed 3       286            425.1           260         192.5
tt, seed 4       292            473.3           273         243.7
tt, seed 5       269            408.7           243         190.9
ss_cold, seed 1  262            436.2           247         198.0
ss_cold, seed 2  286            483.8           281         210.3
ss_cold, seed 3  274            473.7           250         193.9
ss_cold, seed 4  289            561.1           275         230.2
ss_cold, seed 5  280            562.6           262         215.5
ff_hot, seed 1   262            561.3           243         197.8
ff_hot, seed 2   270            577.1           249         197.8
ff_hot, seed 3   284            585.7           260         205.7
ff_hot, seed 4   297            581.6           276         246.3
ff_hot, seed 5   262            500.3           246         215.0
===============  =============  ==============  ==========  ===========

Together the sixteen runs took 131 CPU minutes before and 55 now. CPU time
also depends on the load of the machine: the bench of commit a7df6b3 took
279 s with nominal devices at tt in a ``signoff sim`` run here, against the
370 s of CI, and the bench now took 140 s and 167 s in two such runs.

With nominal devices at tt the frames now go as follows: 57 to the untrimmed
offsets, 6 to the trim step, 1 to the regeneration frame, 8 to calibration,
47 and 22 to the leads after trim, 14 to the two spots, 41 to the two-spot
split and 3 to the start check. A frame from the operating point costs about
0.6 s of one core at tt, the regeneration frame with its 0.1 ns step about
6 s and a frame after a chip frame about 3.5 s. None of the sixteen runs had
a frame that was undecided at 100 ns. With nominal devices at ff_hot, which
CI does not run, 87 of 276 frames were run again (250 s of CPU), because
frames close to a tie between identical rows decide slowly there, and the
calibration frame with every input equal never decides (``rounds`` = 65).

Every figure that the bench prints came out as in the ``.ci/run`` of commit
a7df6b3, on all sixteen runs, with the following exceptions. Three splits
print a digit apart on the same bracket point (-1.563 against -1.562 mV at
tt seed 3, -0.163 against -0.162 and 0.263 against 0.262 mV at ss_cold
seed 1), and the start check at tt seed 3 prints -0.000 for 0.000 mV,
because the bracket ends are now computed from other values. At ss_cold
seed 2, ``offset_row4_mv`` moved by one step of its search, from 2.000 to
2.050 mV (``offset_sigma_mv`` from 1.413 to 1.415 mV).

At ff_hot seed 2 the split of rows 4 and 5 moved by 0.2 mV in both orders
(``split_row4_over_row5_mv`` from 2.200 to 2.000 mV, and its reverse from
-2.100 to -1.900 mV), which is twice the resolution of its search. The
frame did not cause this. With the 400 ns frame and with the 120 ns frame
alike, both with the 2 ns step, row 4 lost at 1.9 mV, won at 2.0 mV, lost at
2.1 mV and won at 2.2 mV. The wider first bracket tried 2.0 mV, where the
narrow one had tried 2.1 mV. With a 0.2 ns step, both frames lose at
2.0 mV and win from 2.1 mV on, so the split is 2.1 mV and the old and the
new figure are each 0.1 mV from it. The 2 ns step, which holds a lead
within 0.01 mV, does not hold a two-spot split at ff_hot to 0.1 mV, where
the dimmer bright row dips to 0.36 V. ``two_spot_split_mv`` of that sample
(3.750 mV, rows 0 and 1) did not move.

Array bench
-----------

The array bench checks the drawn array on its own. It is the command bench
``array`` of the wta_array configuration (``python3 -m dapsel.array``) and
runs once for each corner with nominal devices. It uses the trim bench's
deck and session. ``$SIGNOFF_NETLIST`` holds ``wta_array`` (the extraction,
once the array has a layout) and the kit cells of the testbench, and the
other leaf cells of ``dapsel_core`` come from their schematic netlists in
``build/sch``.

With every code at 16 and seven inputs at 1.15 V, each row's least winning
lead is found by the same bisection to 0.05 mV, from a bracket of -1.6 to
1.6 mV (6 frames a row). With nominal devices the rows differ only by what
the drawn array does to each of them, so the spread of the eight leads is
the array's systematic offset.

The bench also reads the capacitance of out[7:0] and g[7:0] from the
netlist. A net's figure is the sum of every capacitor of the ``wta_array``
subcircuit that touches the net, whatever its other end. A net with no
capacitor reads 0 fF. A net that appears nowhere in the subcircuit, or a
capacitor line that cannot be read, fails the run, because a renamed port
would otherwise pass with 0 fF. The configuration holds both spreads to
0.5 fF with goals.

======================  =====  ====================================================
Figure                  Unit   Meaning
======================  =====  ====================================================
lead_rowN_mv            mV     Row N's least winning lead, codes at 16, 1.15 V
lead_spread_mv          mV     Largest less smallest of the eight
outN_cap_ff             fF     Capacitance on out[N]
out_cap_spread_ff       fF     Largest less smallest of the eight
gN_cap_ff               fF     Capacitance on g[N]
g_cap_spread_ff         fF     Largest less smallest of the eight
frames                         Transient frames simulated in the run
cpu_s                   s      CPU time of the run
======================  =====  ====================================================

On the extracted array (``signoff run signoff/wta_array.toml`` in the
``.ci/run`` of commit 31f8ce8) the spread of the least winning leads was 0.05 to 0.15 mV over
tt, ss_cold and ff_hot. The out nets read 59.35 to 59.52 fF (spread 0.173
fF) and every g 2.58 fF (spread 0.001 fF).

The array bench has the trim bench's short frame as well. With ``signoff sim
signoff/wta_array.toml array --corner tt,ss_cold,ff_hot`` at commit 7af2613,
every figure equals that of the ``.ci/run`` of commit a7df6b3, in 41, 41 and
50 frames and 22, 28 and 33 s of CPU against 48 frames and 52 to 63 s.
