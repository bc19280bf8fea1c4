Second design review: cases on the plan
=======================================

Four cases from a second reading of the plan and the specification. None of the parts they
touch is built yet, so nothing was simulated for them in this project; each is held here as a
rule of the part it binds, and as a ``plan:case:`` row of ``signoff/pending`` until that part
is built and the rule is a row of its configuration. The first review's findings DR1 to DR12
are in ``doc/review.md``.

.. list-table::
   :header-rows: 1

   * - case
     - part
     - status
   * - 1. Loopback sampling edge
     - loopback (architecture section 9)
     - not built yet; pending ``plan:case:loopback_sampling_phase``
   * - 2. UOD input level
     - UOD1, UOD2 (section 8)
     - not built yet; pending ``plan:case:uod_input_level``
   * - 3. N-well bias of the receiver loads
     - load-control pair (section 8)
     - not built yet; pending ``plan:case:loadctl_well_vddh``
   * - 4. Timing of ``frame``
     - WE_PRBS_SER and ``welts/prbs.py`` (section 6)
     - not built yet; pending ``plan:case:prbs_frame_timing``

1. The loopback has no defined sampling phase
---------------------------------------------

The loop runs serialiser, UOD, pad, receiver, down-shifter and 1:4 deserialiser, and the
deserialiser samples on the transmit clock. Nothing recovers, forwards or selects a phase.
A bit at 1.25 Gb/s lasts 800 ps. The plan's own stage figures slow by 647 / 407 = 1.6 from
typ to slow, so a loop delay of about 1.0 ns at typ grows by about 0.6 ns at slow, more than
the 0.4 ns from a centred sample to the bit's edge. The counter would then count errors on a
link that works.

Rule for the loopback: the deserialiser's sampling phase is selectable over one full bit (or
the clock is forwarded through a matched UOD and receiver), and the loopback has a bit-error
row at all three corners.

2. The UOD input level is not stated
------------------------------------

UOD1 and UOD2 come from a 3.3 V circuit, so a bench would drive them from 0 to VDDH. In the
top they are driven by ``sout``, a 1.2 V cell output. A thick-oxide PMOS with its source on
3.3 V sees 2.1 V from source to gate at a 1.2 V high and stays on, while the NMOS sees 1.2 V
(1.08 V at slow): the input stage neither switches cleanly nor stops drawing current, and the
top is judged only by DRC and LVS.

Rule for UOD1 and UOD2: the input is core logic, 0 to VDD (1.08 to 1.32 V over the corners);
each UOD holds its own up-shifter rated for VDDH; every UOD bench drives the input from a
WE_BUF_X8 on core VDD.

3. The receiver's N-wells must follow VDDH, not VDD
---------------------------------------------------

The paper ties the PMOS loads' N-wells to the higher of VT and VDD, where its VDD was the 3.3 V
supply. In this plan VDD is the 1.2 V core and VDDH the 3.3 V rail. With VT = 1.5 V the well
would sit at 1.5 V under a PMOS whose source is on 3.3 V: a source-to-well junction forward
biased by 1.8 V, which injects current and can trigger latch-up. A well-tracking row written
from the same words would pass that circuit and fail a correct one.

Rule for the load-control pair: its output, which biases the N-wells, is the higher of VT and
VDDH. The well-tracking row and the N-well switch fault use that wording, and the row is run
with VT below, equal to and above VDDH.

4. ``frame`` has no defined timing
----------------------------------

``frame`` is called a word marker and nothing more. It may be read as the registered load
enable, high during the last bit of the word before, or as a marker high while the word's
first bit is on ``sout``. The two differ by one bit, and a user who takes the other reading
gets every 4-bit word rotated. ``rate.errors`` counts only ``sout`` bits against the PRBS7
model, so a ``frame`` one bit early, or stuck at 0, meets every row.

Rule for WE_PRBS_SER: ``frame`` is high exactly while a word's first bit is on ``sout``.
``welts/prbs.py`` defines it beside the start state and the bit order, and ``rate.errors`` and
both Icarus comparisons count its mismatches with those of ``sout``.
