Design review
=============

The plan went through a design review that found 14 faults, each from a
worked case. We fixed the plan for all of them. Every serious finding needs a
test or a run once the part it concerns exists, and this note keeps that
record for the project. Where the part is not built
yet, the note names the issue that brings it and the row that stands for it on
signoff/pending.

The issues named below are the characterisation issue, the proof block issue
and the sizing loop of release 2.


Findings of the design review of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 27 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The block gave our Liberty as ADDITIONAL_LIBS. The ihp-sg13g2 platform
       never reads that variable, so Yosys would stop on cfg_dffms_1 as an
       unknown module.
     - high
     - The three Liberty files go in ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS
       and ADDITIONAL_FAST_LIBS.
     - block/config.mk gives the three lists, and ``make block`` routes
       cfg_switchbox with all 48 of our instances. signoff's routed check
       passes on its GDS (DRC and LVS).
   * - 2
     - tech/measure_kit.py failed on the kit as installed. The NWell of
       sg13g2_dlhq_1 dips to 1.595 um inside the cell, and its overhang is not
       the same on both sides.
     - high
     - Wells, implants and ties are measured at the cell sides and rails only.
       An overhang is the least value that all four kit cells meet. The script
       fails only where a side or rail value differs in y.
     - tests/template.test. template-remeasure holds the committed
       tcl/template.tcl and doc/template.md to a fresh measurement. The
       moved-edge cases (template-moved-psd, template-moved-nwell and
       template-moved-rail) move one edge at one side by 10 nm and must fail,
       and template-overhang checks that a smaller overhang becomes the
       template's.
   * - 3
     - The schematic-netlist fault patched size/loop.tcl, which CI never runs,
       so the fault could not be caught.
     - high
     - The fault's build runs the loop on three fixed rbuf_2 candidates in a
       scratch folder, and size/resim.tcl re-simulates that run's chosen point
       through the procedures of char/. Each Pareto row carries its netlist
       path, and resim refuses a path that ``signoff extract`` did not write.
     - Not built yet. The [[fault]] entry for the schematic netlist comes with
       the sizing loop of release 2 (plan:fault:schematic_netlist and
       plan:size:loop on signoff/pending).
   * - 4
     - A loop candidate was matched against the committed CDL at the old
       widths, and parallel workers overwrote each other's netlists in
       build/extracted.
     - high
     - Each candidate's CDL is written beside its GDS in its worker folder.
       ``signoff extract`` gets [vars] for both folders and ``--to`` and
       ``--out`` inside that folder.
     - Not built yet. A loop test with two workers and two widths comes with
       the sizing loop of release 2. It has no row of its own on
       signoff/pending, and plan:size:loop stands for it.
   * - 5
     - Skew tolerance paired the sharpest-clock Clk-Q with the largest hold of
       the whole table. On sg13g2_dfrbp_1 that gives -38 ps from the kit's
       Liberty against +204 ps at one slew, so a hand check could never agree
       with the bench.
     - high
     - Clk-Q and hold are both taken at the FO4 clock slope of the corner.
       Clk-Q is the lesser of rising and falling Q into one cfg_dffms_1 D pin,
       and hold is the greater of rising and falling data.
     - Not built yet. The skew tolerance bench (dffms_hold) and its one-time
       comparison with the Liberty tables at that slew come with the
       characterisation issue. dasizer:spec:dffms_skew_tolerance and
       plan:bench:skew_tolerance stand on signoff/pending. The hand comparison
       has no row of its own.
   * - 6
     - The setup bracket of 3 FO4 (184 ps at typical) was shorter than the 272
       ps and 515 ps of setup that sg13g2_dfrbp_1 needs at 0.52 ns and 2.5 ns
       of data slew, so golden-section ran to the bracket end.
     - high
     - The bracket starts 3 FO4 plus both full ramps before the edge. Both ends
       are checked before the search, and a failed check stops the run and
       prints the bracket.
     - tests/char.test. char-far-not-flat, char-near-captures and
       char-far-fails stop the search and print the bracket. Every
       characterisation (``make lib``) runs the setup search of cfg_dffms_1
       and cfg_lat_1 at 0.516 ns and 2.507 ns of data slew at three corners,
       and a failed bracket check stops it. tests/kit_search.test runs the
       search on sg13g2_dfrbp_1 (see plan:second:dfrbp_search).
   * - 7
     - A latch's D-Q is flat while it is transparent, so golden-section on
       cfg_lat_1 would stop at a point chosen by time-step noise.
     - high
     - Setup is the latest data-to-clock time whose D-Q is within 1 ps of the
       least value, found by bisection once that value is known.
     - tests/char.test. char-latch-setup puts setup at the end of a
       synthetic flat-then-rising curve. cfg_lat_1's setup tables come from
       the same search at every ``make lib``, and signoff's arcs check finds
       the cell working at the setup of its tables and disturbed 30% short
       of it at every corner.
   * - 8
     - Hold bisection must probe where the D-Q measure fails. Stopping on that
       measure gives no hold, and reading a missing measure as a failed capture
       lets a misnamed probe node (x1/n extracts as x1_n) return the bracket
       end without a word.
     - high
     - Every probe prints the final levels of Q and QN, and only the D-Q
       measure may fail. A probe fails by its printed level alone, and a
       missing level stops the run.
     - tests/char.test. char-misnamed-probe probes x1/n on the extracted
       cfg_dffms_1 and must stop with ngspice's error, and
       char-capture-without-dq refuses a capture without a D-Q. Each probe
       also checks that the outputs start from the opposite value, which
       caught an initial clock pulse too short at slow_1p08V_125C.
   * - 9
     - The sign check of the chain's hold slack could not fail. With 30 ps of
       skew tolerance the STA slack stays positive even when holdcheck reads
       the typical Liberty at the fast corner.
     - medium
     - holdcheck also simulates the added capture-clock delay at which the
       capture meets the Liberty hold criterion, and that slack must lie within
       15 ps of OpenSTA's.
     - the spec rows chain_hold_slack_error and chain_hold_arrival_error, and
       the wrong_corner_liberty [[fault]], which now fails the arrival row
       (arrival error -74.40 ps at the fast corner). holdcheck takes
       OpenSTA's two parts apart: the arrival from the real launch with early
       data, the hold at the Liberty's condition. The slack meets its 15 ps at
       the typical and fast corners. At the slow corner it misses by the
       Liberty's interpolation between its 18.6 and 516.4 ps index points,
       and dasizer:spec:chain_hold_slack_error on signoff/pending gives the
       figures. The review of the chain hold check below has the details.
   * - 10
     - Release-1 CI on 2 cores ran far past 60 minutes. Liberty searches as
       separate ngspice processes alone took 36 to 65 core-minutes, and the
       8-core figures scaled to 188 minutes on 2 cores.
     - high
     - Budgets are in core-minutes, with a 2-core total of at most 60 minutes.
       Each search runs in one ngspice process in pipe mode, and the paper
       benches run once, under signoff.
     - reports/ci_time.md records the whole .ci/run and the
       characterisation under ``taskset -c 0,1``. Each job, search or table,
       runs in one ngspice process in pipe mode. The Liberty still takes
       more than its 15 core-minutes, and plan:budget:liberty on
       signoff/pending gives the figure.
   * - 11
     - Release 3 adds five cells, which would take Liberty to about 26 minutes
       and ``signoff run`` to about 56 minutes on 8 cores.
     - high
     - A release-3 budget column. No release adds cells while its 2-core total
       would pass 60 minutes.
     - Not due yet. The release-3 cells stand on signoff/pending
       (plan:cell:cfg_sstc_1 and the four rows after it), and
       reports/ci_time.md must be brought up to date before each of them lands.
       No check enforces that order.
   * - 12
     - Retention runs of 100 us at a 20 ps step take 50 to 62 minutes each,
       past signoff's limit of 30 minutes for one run.
     - high
     - A value is written at the bench's normal step and then held for 100 us
       at a maximum step of 10 ns.
     - Not built yet. The retention benches come with the characterisation
       issue (plan:bench:retention, dasizer:spec:dffms_retention and
       dasizer:spec:lat_retention), and their run times go into
       reports/ci_time.md.
   * - 13
     - rbuf_2 cannot be narrower than the 5 sites of sg13g2_buf_2, so the three
       cells that beat their neighbours must be the other three.
     - medium
     - rbuf_2's area is an expected tie. The first drawings have budgets of 24,
       16, 18 and 5 sites.
     - tests/budget.test. budget-committed-CELL holds each committed LEF to
       the budget in its cell file, and budget-at and budget-over place the
       limit. The [[goal]] rows of signoff/dasizer.toml bound the lvs areas of
       all four cells to 24, 16, 18 and 5 sites. rmux4_1 is drawn in 19 sites,
       so budget-committed-rmux4_1 is a listed miss in tests/misses and
       dasizer:goals:rmux4_1.area_um2 stands on signoff/pending.
   * - 14
     - signoff's routed check needs every row cell in the block, and the block
       held the release-1 cells only.
     - medium
     - From release 3 the block instantiates every row cell.
     - Met for release 1. block/cfg_switchbox.v instantiates all four row
       cells and signoff's routed check passes. Each release-3 cell must join
       the block when it lands.


A second review of the plan
---------------------------

A second review of the plan raised three more cases.

.. list-table::
   :header-rows: 1
   :widths: 3 37 25 35

   * - No.
     - Case
     - Rule
     - Status
   * - 1
     - The mismatch samples of the skew tolerance run a search, and each probe
       simulates with mos_tt_mismatch. If the devices are drawn again at every
       reset, the probes of one sample simulate different flip-flops and the
       search follows no single curve.
     - Each of the 30 samples keeps its own seed, which is set again before
       every reset.
     - Not built yet, because the bench does not exist. The rule stands on
       signoff/pending as plan:bench:skew_tolerance_mismatch. Note that
       signoff's help on spec says a run is one sample and keeps its mismatch
       across alterparam and reset. That holds for our command bench only if it
       gives the seed from signoff (SIGNOFF_SEED) to every ngspice process it
       starts.
   * - 2
     - Clk-Q and hold taken on one flip-flop in a mismatch sample share the
       mismatch of its clock path, which then cancels in their difference. In a
       chain the launch and capture flip-flops have their own.
     - In each sample Clk-Q is taken on one cfg_dffms_1 and hold on a second,
       separately drawn one.
     - Not built yet. The rule stands on signoff/pending under
       plan:bench:skew_tolerance_mismatch.
   * - 3
     - No gating check held the first drawings to their site budgets.
     - Every drawn cell is held to the budget in its cell file.
     - Fixed. tests/budget.test checks every cell that has a cell file against
       that budget, and the [[goal]] rows of signoff/dasizer.toml bound the lvs
       areas. The rule of release 2, that cfg_dffms_1, cfg_lat_1 and rmux4_1
       come out strictly narrower than 29, 17 and 21 sites, stands on
       signoff/pending as plan:size:three_smaller.


Review of the first drawings
----------------------------

The first landing took five decisions that go beyond the architecture:

#. cfg_dffms_1 carries CLKN in a poly lane above the P row and CLKP in one
   below the N row. Gates of the other phase reach their lane through risers
   in row gaps (the ``!`` columns) or under Metal1 straps. The rows are lower
   for it (N from 0.71 um, P to 3.07 um).
#. QN is an inverter on the slave node S, and Q an inverter on QN, where the
   architecture (section Circuits) has Q and QN from output inverters that
   isolate the storage nodes. After finding 4, Q has its own inverter pair.
#. The keeper stacks have a contacted internal node (mkp, mkn, skp, skn), and
   a contact whose Metal1 is short grows toward its rail to the least Metal1
   area.
#. N devices are bottom-aligned and P devices top-aligned, by default at 0.48
   and 3.30 um. pSD comes from Magic's own generation plus mask-hint bands
   from side to side, set through holder cells of one rectangle each because
   of a Magic 8.3.629 fault with MASKHINTS values of several rectangles.
#. sg13g2::sg13_lv_nmos_draw and sg13g2::sg13_lv_pmos_draw draw only devices
   that sit between two contacts of their own height. The others are drawn
   by the package's own procedure with the generator's rule values.

What was read and run
~~~~~~~~~~~~~~~~~~~~~

We read tcl/draw.tcl, tcl/cells/cfg_dffms_1.tcl, tcl/cells/rbuf_2.tcl,
tcl/sizes/cfg_dffms_1.tcl, tcl/sizes/rbuf_2.tcl, schematic/cfg_dffms_1.cdl,
schematic/rbuf_2.cdl and doc/cells.md at commit c1d807c, and ran:

- ``make``, then ``tclsh tests/all.tcl`` (70 passed, 0 failed).
- ``signoff run signoff/dasizer.toml``, which ended SIGNOFF OPEN in 9 s. drc,
  abutment, lvs, pex, lef, original, rebuilt, goals, faults and lock passed,
  and routed, logic, liberty, arcs and spec stand on signoff/pending.
- Copies of the project with one change each, built with
  ``make cells schematics`` and judged by
  ``signoff run signoff/dasizer.toml --only drc,lvs``. Every width of
  cfg_dffms_1 was moved 0.02 um up and down (36 runs), and some by more.
  These 36 runs were made at commit 7acb266, whose drawing code differs
  from c1d807c only in placement checks, and their failing cases were run
  again at c1d807c with the same results.
- KLayout Python on build/gds/cfg_dffms_1.gds and build/gds/rbuf_2.gds for
  the pSD bands and the length of the poly lanes.
- ``signoff extract`` of cfg_dffms_1 with ``parasitics = "rc"`` in a copy of
  the configuration.
- ngspice runs on a review bench, which is not the specification's. It uses
  ngspice-45 with cornerMOSlv.lib section mos_tt at 1.20 V and 25 C, on the
  netlists from
  ``signoff extract signoff/dasizer.toml cfg_dffms_1 sg13g2_dfrbp_1 sg13g2_inv_1``.
  CLK and D are each driven by an sg13g2_inv_1 on its own supply, whose
  input comes from an sg13g2_inv_1 with a fanout of 4 fed by a 30 ps ramp.
  Q carries 14 sg13g2_inv_1. Delays run from pin to pin at half the supply,
  with data 1 ns before the clock edge unless it is swept. The extracted
  cfg_dffms_1 netlist is the same at both commits.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 3 10 40 6 33 5

   * - No.
     - Decision
     - Failing case
     - Severity
     - Suggested fix
     - Status
   * - 1
     - 1 and 4
     - The sizes cannot leave their committed values. The wiring script of
       cfg_dffms_1 places its runs and pins at fixed heights (1.29 to 2.16 um),
       and the rows have hard ceilings. Raising wn_clock, wn_input, wn_mloop or
       wn_sloop from 0.42 to 0.44 um fails M1.b at y 1.21 um, because the N
       contact's Metal1 then ends at 1.13 um and the CLK and D pins and the
       runs at 1.37 um start at 1.29 um. Raising wn_out from 0.72 to 0.74 um
       fails NW.d, with Activ at 1.45 um against NWell at 1.75 um. Raising
       wp_clock, wp_input, wp_mloop or wp_sloop from 0.64 to 0.74 um fails M1.b
       against the runs at 2.10 and 2.16 um, and the clock and input pads add
       Gat.d and Cnt.e. Raised by 0.10 um, the four pass-gate widths stayed
       clean (the keepers were not tried at that step). The sizing loop as
       planned (the architecture, section Sizing loop (release 2)) builds,
       extracts and simulates each candidate with no DRC, so it would rank
       illegal points, and the fault would first show in signoff's drc after
       tcl/sizes/cfg_dffms_1.tcl is written.
     - high
     - Derive the wiring levels from the row plan and the widths of the devices
       they pass. Stop the build, naming the device, when an N device ends
       above 1.44 um or a P device starts below 2.06 um (0.31 um either side of
       the template's NWell edge). Have the loop run signoff's drc on each
       candidate before ranking it, and add a test that builds each parameter
       group 0.02 um up and down.
     - partly fixed. dasizer::place now stops, naming the device, when an N
       device ends above 1.44 um or a P device starts below 2.06 um
       (place-tall-n, place-too-tall-n, place-tall-p and place-too-tall-p in
       tests/place.test). The fixed wiring heights remain, and with them the
       rule that the loop runs drc on each candidate. Both are open for the
       sizing loop of release 2 and stand in plan:size:loop on
       signoff/pending.
   * - 2
     - 3 and 4
     - Contact stubs grow into the rails. dasizer::draw_contacts lengthens the
       Metal1 of every signal contact shorter than 0.57 um toward its rail with
       no check of the rail, so every contact beside devices under 0.61 um
       grows, not only the internal nodes of stacks. On the default rows a 0.30
       um device's stub reaches 0.19 um and 3.59 um, inside the rails. A
       scratch cell (kstack_1) with a contacted two-device stack in each row at
       0.30 um gave "the ports Y and VDD are shorted" and the same for VSS in
       lvs, and at 0.42 um its stubs end 0.09 um from VSS (M1.b at y 0.265 um).
       cfg_dffms_1 escapes only because its rows start at 0.71 um, and with its
       keepers at 0.24 um the stubs already come 0.17 um from the rails (M1.b).
       The loop runs no LVS, so a candidate with such a short would be
       simulated as another circuit.
     - high
     - Grow a stub only as far as one Metal1 space from its rail and put the
       rest of the length toward the row middle, or widen it (0.26 by 0.35 um
       also meets 0.09 um2). Grow after the wiring, so that only bare contacts
       grow, and stop with the contact named when neither fits. Add a build
       case of a 0.30 um contacted stack on the default rows, judged by drc and
       lvs.
     - fixed. A stub grows toward its rail only as far as one Metal1 space
       and then toward the middle. tests/contacts.test builds the keeper case
       (a contacted 0.30 um stack in each row on the default rows) and holds
       both stubs off the rails at 0.09 um2. With the old growth the N stub
       merged with VSS and the test failed.
   * - 3
     - 5
     - Every device under 0.30 um fails Gat.d. Its contacts are drawn as 0.30
       um dogbones, but dasizer::walk_row records their height as the device
       width. The gate beside them then gets no tall step and sits at the 0.255
       um pitch (between two such contacts it goes to the kit's generator), and
       its poly end lies 0.04 um from the dogbone Activ (Gat.d is 0.07 um).
       wn_mpass at 0.28 um gives 2 Gat.d errors, the input inverter at 0.28 um
       gives 4, and each keeper group at 0.28 um gives 4. With every width at
       0.15 um, where the loop starts, drc reports 106 Gat.d errors besides
       Act.b, M1.b, M1.c1 and Cnt.f.
     - medium
     - In dasizer::walk_row, give a contact at least the dogbone height (0.16
       um plus twice 0.07 um), so that the tall step of 0.03 um applies and
       such devices are drawn by the package's own procedure. Tried on a copy,
       cfg_dffms_1 with the input inverter at 0.28 um built in 20 sites and
       with all keepers at 0.28 um in 21 sites, both clean in drc and lvs. Add
       place and build cases with a 0.20 um device.
     - fixed as suggested. A contact counts at least 0.30 um tall, so a
       narrower gate beside it takes the 0.03 um step and is drawn by the
       package's own procedure (place-dogbone in tests/place.test).
   * - 4
     - 2
     - Q's delay depends on QN's load, because Q is an inverter on QN. On the
       review bench, Clk-Q at Q is 320 ps rising and 276 ps falling with QN
       open, and 537 and 544 ps with another 14 sg13g2_inv_1 on QN.
       sg13g2_dfrbp_1, whose Q comes from its own inverter pair on the slave
       node, gives 260 and 243 ps, then 254 and 240 ps. A Liberty table of CLK
       to Q is indexed by Q's load alone, so STA would be optimistic by 217 to
       268 ps for an instance whose QN carries that load. The chain planned
       for the proof block runs Q to D, so it will not show this unless QN is
       used there.
     - medium
     - Drive Q through its own inverter from S, as sg13g2_dfrbp_1 does (one
       more column, about 0.5 um, inside the 24 sites). Taking Q from SB
       instead, tried on the netlist, gives 366 and 310 ps with QN open and 351
       and 303 ps with QN loaded, because SB's inverter then drives the Q
       gates. If the cell stays as it is, give QN a small max_capacitance in
       Liberty and characterise Q with QN at that load.
     - fixed. Q now comes from its own pair of inverters on S (S to X, X to
       Q), as in sg13g2_dfrbp_1, and the cell grew from 20 to 22 sites. On a
       smoke bench run by hand on the extracted cell (ngspice 45, mos_tt,
       1.20 V, Q at 30 fF, deck not committed because the benches come with
       characterisation) the time at which Q crosses half the supply moved by
       8 ps between 5 fF and 40 fF on QN.
   * - 5
     - 1
     - The finger count is not a parameter. Every device row of cfg_dffms_1
       gives 1 as a literal finger count, and with the ceilings of finding 1 no
       N device can reach the 0.74 um that sg13g2_dfrbp_1 uses for its clock
       inverters, slave pass gate and outputs. Giving MNQ and MPQ a parameter
       nf_out stops the build at 2 ("device MPQ finger 1 joins Q and Q in the
       layout but Q and VDD in the device table"), because with an even count
       the device ends on the net it starts from, so the column after it would
       have to change. At 3 the cell builds in 22 sites and passes drc, but lvs
       finds 15 N devices in the layout against 13 in the schematic, since the
       wiring connects only the first Q contact.
     - medium
     - Name a finger parameter for each group, and let the wiring strap every
       contact of a net rather than the first. Either restrict the loop to odd
       counts or derive the column after a device from the parity of its count.
       Add a build case of cfg_dffms_1 with nf_out at 3, judged by lvs.
     - open. The finger counts become parameters with the sizing loop of
       release 2, and the rule stands in plan:size:loop on signoff/pending.

Decisions that look sound
~~~~~~~~~~~~~~~~~~~~~~~~~

- The clock lanes (decision 1) are electrically sound. On
  build/gds/cfg_dffms_1.gds the CLKN poly has 14.7 um of field poly (about
  113 squares) and the CLKP poly 12.5 um (about 96 squares). At the kit's
  7 ohm per square for salicided GatPoly (the rsil model) that is about
  0.8 and 0.7 kohm. Magic's SG13G2 extraction gives poly no sheet
  resistance, so even ``parasitics = "rc"`` left only Metal1 and contact
  resistors of 9 to 18 ohm on clkn and clkp. With 800 and 700 ohm put in
  front of every gate on the lanes but those of the CLKP inverter, the
  review bench moved Clk-Q by 1.2 ps rising and 1.0 ps falling and D-Q by
  less than 1 ps. No extracted netlist will show this resistance.
- Taking Q two inverters from S (decision 2) does not by itself threaten
  the specification's D-Q ratio limit. On the review bench, with data swept in
  5 ps steps, the least D-Q of cfg_dffms_1 is 383 ps rising and 330 ps
  falling, against 437 and 406 ps for sg13g2_dfrbp_1. Its fault is the load
  dependence of finding 4.
- The contacted keeper nodes (decision 3) cost little in delay. With their
  junctions cut to those of an uncontacted 0.18 um joint and their wiring
  capacitance dropped from the netlist, Clk-Q on the review bench changed by
  3 ps rising and 1 ps falling. They cost 0.40 um of width. Without them
  the rows would need 9.11 um instead of 9.51 um, which fits 19 sites
  (9.12 um). With the two contact columns taken out the cell placed in 19
  sites, but the keeper wiring then gave 8 Gat.b errors and a merged net in
  lvs, so that site needs new keeper wiring. At 20 sites against a budget of
  24 this can wait for the sizing loop.
- The pSD bands (decision 4) are drawn as meant. Both cells, rbuf_2 being
  the second of the Magic session, carry pSD from -0.07 um to 0.07 um past
  their width at -0.18 to 0.18 um and 1.76 to 3.60 um, and drc and abutment
  pass in ``signoff run``. The missing width ceilings belong to finding 1.
- The split between the generator and the package's own procedure
  (decision 5) gives the same devices. tests/generator.test compares the two
  drawings on the inverter and fingers cases, and in cfg_dffms_1, where 14
  of 26 devices come from the generator, a generated 0.42 um device (MNI)
  and an own-drawn one (MNS) extract with the same drain area and perimeter
  (0.1428 um2, 1.52 um). Devices under 0.30 um are the exception of
  finding 3.


Review of cfg_lat_1 and rmux4_1
-------------------------------

A helper that had no part in drawing them reviewed the two cells at commit
c78b8d7. It was given seven decisions:

#. cfg_lat_1 reuses the clock lanes of cfg_dffms_1 (GN above the P row, GP
   below the N row). The pass gate takes them directly, the keeper through a
   poly jog and a drop, and Q is an inverter on the storage node M.
#. The first level of rmux4_1 is two mirrored transmission-gate pairs whose
   crossing gates share one drop of S0. S0 runs above the P row and S0B below
   the N row, and the S0 inverter feeds S0B through a poly contact under its N
   contact.
#. Two Metal1 tracks run over the P row (3.18 to 3.34 um) and under the N row
   (0.44 to 0.60 um) and carry n01 and n23. The rows stand at 0.76 and 3.02
   um because of M1.e.
#. The second level has S1 and S1B lanes fed from an S1 inverter at the right
   end, over and under the output stage.
#. y rises beside the second drop to the first output inverter, and the output
   stage is two separate inverters, which makes the cell 19 sites.
#. Pass gates are 0.64 um N and P, select inverters 0.64 and 0.78 um, the
   first output inverter 0.42 and 0.64 um, the X driver 0.68 and 0.96 um.
#. Data pins are their straps, S0 and S1 are pads of 0.40 by 0.26 um.

What was run
~~~~~~~~~~~~

The review ran ``make``, ``tclsh tests/all.tcl`` (80 passed, 1 failed) and
``signoff run signoff/dasizer.toml --only drc,lvs,abutment,lef,pex,original,goals``
on a clone at c78b8d7, and extracted cfg_lat_1, rmux4_1, sg13g2_mux4_1,
sg13g2_dlhq_1 and sg13g2_inv_1 with ``signoff extract`` (wiring capacitance,
no resistance). Simulations used ngspice-45 with cornerMOSlv.lib section mos_tt
at 1.20 V and 25 C, and some rmux4_1 cases at mos_ss (1.08 V, 125 C) and mos_ff
(1.32 V, -40 C), on a review bench that is not the specification's paper bench:

- every input pin is driven by an sg13g2_inv_1 on its own supply, whose input
  comes from an sg13g2_inv_1 with a fanout of 4 fed by a 30 ps ramp;
- X or Q carries 14 sg13g2_inv_1 (about 40 fF);
- the own cell and its kit neighbour sit in one deck on separate supplies;
- delays run pin to pin at half the supply, and energies integrate the cell
  and driver supplies over one rise and one fall.

The 64-state function check used ideal sources and one operating point per
state. OpenROAD 26Q2 ran ``pin_access`` on the ihp-sg13g2 tracks of ORFS, with
two instances of each new cell in R0, MY, MX and R180. Cells were rebuilt with
one size changed, and netlist copies were run with the X driver widths edited.
The kit's antenna deck, Liberty, mismatch, a routed block, poly resistance and
a build of any 18-site arrangement were not run.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 3 7 40 6 22 22

   * - No.
     - Decision
     - Failing case
     - Severity
     - Suggested fix
     - Status
   * - 1
     - 5
     - rmux4_1 is 19 sites against the first-drawing limit of 18, and at
       c78b8d7 nothing recorded the miss: budget-committed-rmux4_1 failed,
       goals failed on rmux4_1.area_um2 (34.474 against at most 32.659 um2),
       and signoff/pending still listed both cells as not drawn. Worked on
       paper from the pitches of tcl/draw.tcl, the shared-supply output stage
       saves 0.51 um of columns, but y must then reach the first inverter's
       gate in poly under the yb strap, one poly space right of the S1 drop,
       and the row ends near 8.76 um against the 8.64 um of 18 sites. No
       18-site arrangement was found.
     - high
     - Record the miss on signoff/pending with its reason, bring the stale
       rows up to date, and judge any new arrangement by drc and lvs.
     - fixed in the next commit. dasizer:goals:rmux4_1.area_um2 stands on
       signoff/pending with its width, budget-committed-rmux4_1 is a listed
       miss in tests/misses, and the rows of both cells were brought up to
       date. The site stays open for the sizing loop of release 2.
   * - 2
     - 3, 4 and 6
     - The X driver sits on both width ceilings and is weaker than the kit's.
       wp_out 0.98 stops the build (MPX starts at 2.040 um, inside the NWell
       limit of 2.060 um), and so does wn_out 0.70 (MNX ends at 1.460 um). At
       0.68 and 0.96 um against 0.74 and 1.12 um, rising A0 to X with a
       capacitor load is slower than sg13g2_mux4_1 from about 40 fF on: 311.4
       against 301.9 ps at 50 fF, 471.6 against 440.4 ps at 100 fF and 791.9
       against 716.1 ps at 200 fF, and the rising X slew at 100 fF is 475
       against 413 ps. With the netlist edited to 0.74 and 1.12 um, rmux4_1
       beats the kit at every load (428.4 against 440.4 ps at 100 fF). The
       widest single finger the rows of 0.71 and 3.07 um would allow, 0.72
       and 1.00 um, still gives 460.0 ps.
     - medium
     - Give X two fingers once finger counts are parameters (finding 5 of the
       first review), or keep the S1 lanes out of the output stage. Until
       then state that X drives less than sg13g2_mux4_1 above about 40 fF.
     - open. doc/cells.md states it. Two fingers cost about 0.51 um, which
       takes the cell to 20 sites, so they wait for the sizing loop of
       release 2 (plan:size:loop).
   * - 3
     - 2 and 7
     - A data pin's capacitance depends on the select state. Charge over swing
       on A0 with a 100 ps ideal ramp is 10.38 fF when A0 is selected, 5.88 fF
       when only the first level passes it and 1.54 fF when it is off, against
       2.18 to 2.69 fF for sg13g2_mux4_1. An sg13g2_inv_1 into a lumped
       capacitor followed by the ideal-ramp A0 to X arc gives 306.5 ps with
       10.4 fF against 304.7 ps on the driven bench, but 282.6 ps with 4.8 fF
       and 264.3 ps with 1.54 fF, so a capacitance taken in the wrong state
       makes STA up to 40 ps optimistic.
     - medium
     - Take each data pin's capacitance in the state that selects it (A0 at
       S1 S0 = 00, A3 at 11), test that the four A pins agree within 5%, and
       state in the datasheet that the driver of a selected input also
       charges n01 and y.
     - open. The rule is added to plan:bench:liberty on signoff/pending for
       the characterisation issue.
   * - 4
     - 4 and 5
     - The select arcs are slower than the kit's. At typ the worst S1 to X is
       261.1 against 223.2 ps, and 410.6 against 292.3 ps at the slow corner
       for S1 rising with A0 low and A2 high. S0 to X is faster at typ (306.4
       against 331.8 ps) but slower at the slow corner (486.5 against 386.8
       ps, S0 rising with A1 high). The extra output inverter takes most of
       it (S1 to y 68 ps, y to yb 57 ps, yb to X 137 ps against the kit's 47
       and 140 ps). A select cycle costs 169.5 against 166.3 fJ for S0 and
       158.6 against 150.9 fJ for S1.
     - low
     - Leave the circuit, since the proof block holds the selects static. The
       paper bench and the ratio rows of rmux4_1 must name a data pin, and the
       datasheet must state the select arcs.
     - open. The specification's rmux4 rows already measure the worst data to
       X. The datasheet comes with the characterisation issue.
   * - 5
     - 1
     - cfg_lat_1's GATE side is slower than sg13g2_dlhq_1's. GATE to Q is
       289.2 against 256.8 ps falling and 268.2 against 259.4 ps rising, and
       460.3 against 412.8 ps falling at the slow corner. Setup for a falling D
       is 190.0 against 162.2 ps. GATE to M takes 115 ps against 109 ps to the
       kit's qint, and M to Q 174 ps against the kit's 147 ps through two
       inverters, because the Q inverter hangs on the storage node that the
       0.42 um pass gate charges. The Q inverter (0.72 and 1.00 um) is one
       grid step from the row ceilings.
     - low
     - No change for the shadow latches, whose Q drives static selects.
       Report GATE to Q and setup against the kit in the datasheet, and give
       the sizing loop room for the Q inverter.
     - open, for the characterisation issue (datasheet) and the sizing loop
       of release 2.

Decisions that look sound
~~~~~~~~~~~~~~~~~~~~~~~~~

- Function (decisions 1 and 2). All 64 input states of rmux4_1 give the kit's
  function with X within 1 uV of the rails. cfg_lat_1 is transparent, with D
  to Q of 248.0 ps falling and 224.3 ps rising at the end of the plateau
  against 234.8 and 269.2 ps for sg13g2_dlhq_1, and a worst hold of -15.7 ps
  against -26.3 ps. Over 100 us with GATE low and D at the opposite level, Q
  moved by less than 0.1 mV for both stored levels.
- Data path of rmux4_1 (decisions 2 and 6). The worst data to X is 257.2
  against 290.0 ps pin to pin and 304.7 against 330.3 ps from the driver's
  input, 408.0 against 463.4 ps at the slow corner and 164.0 against 187.2 ps
  at the fast one. A selected input toggling costs 151.6 against 153.5 fJ a
  cycle, a thin margin of 0.988, and an unselected one 11.8 against 19.4 fJ.
- Select changes (decision 2). With equal data, X moved at most 6.0 mV (the
  kit 3.0 mV) and y at most 103 mV when S0 or S1 toggled, and the kickback
  onto the driven A pins stayed below 28.9 mV (the kit 12.1 mV).
- Tracks (decision 3). Both tracks keep exactly 0.22 um from the rails, which
  the kit's M1.e asks for beside a long parallel run. The spacing table of the
  technology LEF gives the same 0.22 um over a parallel run of 1.00 um.
- Pins (decision 7). OpenROAD found 127 valid Via1 access points and no pin
  without access on the 20 signal pins of the four placed instances.
- Antenna. From the LEF, the poly contact on S0 gives a Cont ratio of 0.05
  (0.0256 over 0.5174 um2) against the technology LEF's 30, and D and GATE
  of cfg_lat_1 give 0.19. The technology LEF sets no GatPoly antenna ratio.
- cfg_lat_1 (decision 1) fits in 14 sites and costs 94.4 against 109.5 fJ a
  cycle at full data activity and 18.7 against 26.6 fJ at zero activity.


Review of char/
---------------

char/ departs from the architecture, section Characterisation, in six
places. A reviewer who had no part in it read char/ and its tests at commit
8daf772 and judged them:

#. Tables and input benches are driven from Tcl through one ``ngspice -p``
   process per job, which replaces the PWL points of the sources and the
   load capacitors with ``alter`` before each probe. There is no index loop
   inside .control and no ``reset``, so the deck is parsed once. Sound.
#. A flip-flop's hold probes start from its least D-Q. A latch's start from
   the end of its transparent plateau (finding 1 below).
#. Leakage is the supply current 10 us after the state was set, because the
   storage cells' weak nodes read more than ten times their leakage after
   5 ns. Sound (read only).
#. Search probes take a largest step of 10 ps, and tables take 10 ps below
   30 fF and 20 ps above. At 20 ps the hold of cfg_dffms_1 moved by 6 ps
   and a CLK to Q slew at 1 fF by 8.8%. Sound; the cost is finding 2.
#. The setup bisection starts from the latest golden-section probe outside
   the margin, not from the bracket's near end. Sound for a D-Q curve with
   one minimum.
#. The far-end check holds a flip-flop's Clk-Q (D-Q less the data-to-clock
   time) within 1 ps one FO4 further out, and a latch's D-Q. A flip-flop's
   D-Q grows with early data and can never meet the literal reading. Sound.

What was read and run
~~~~~~~~~~~~~~~~~~~~~

The reviewer read char/, tests/char.test and tests/kit_search.test, and
skimmed tests/second.test, tests/sweep.tcl and char/liberty.tcl. In a scratch
clone it ran ``tclsh tests/all.tcl char`` (45 passed), ``tclsh tests/all.tcl
kit_search`` and four single search jobs, and read the ngspice logs and job
times of a characterisation run under ``taskset -c 0,1`` that had finished
the typical corner.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 3 45 7 25 20

   * - No.
     - Failing case
     - Severity
     - Suggested fix
     - Status
   * - 1
     - A latch's hold was set by time-step noise. Its hold probes started from
       the setup time, where D-Q is already 0.996 ps above the least value
       (cfg_lat_1, typ, rising D, 18.6 ps slews), so a disturbance of 4 fs
       ended the hold.
     - high
     - Start from a point of the plateau, one FO4 before the setup time.
     - fixed otherwise. One FO4 before the setup time failed at
       slow_1p08V_125C, where cfg_lat_1's D-Q dips 1.4 ps below its plateau
       near the end of transparency. The first transition now sits at the
       probe of the setup search nearest the clock edge whose D-Q is within
       0.5 ps of the least (char::search::plateau_end, tests char-plateau-end,
       char-plateau-end-reversed and char-plateau-end-none).
   * - 2
     - The searches alone take about twice the 15 core-minutes of the
       Liberty. A probe at 2.5 ns slews costs about 0.9 s, golden section
       over 8.5 ns needs about 21 probes and the hold bisection about 15.
     - high
     - End golden section once its D-Q values agree within 0.1 ps, seed
       brackets from the neighbouring slew, start the hold's far end near
       Clk-Q.
     - open. Each change moves the bracket or the resolution that the
       architecture sets, so none was taken. plan:budget:liberty gives the
       measured figure.
   * - 3
     - cfg_dffms_1's hold at 2.5 ns slews is 2.4 ns at typ, where
       sg13g2_dfrbp_1's Liberty gives -0.26 ns. The opposite ramp starts
       while Q is still switching after a capture at the least D-Q, and its
       coupling moves D-Q by more than 1 ps.
     - medium
     - Decide and write down what the hold table means at large slews.
     - open. The tables follow the specification's definition.
       doc/characterisation.md says so, and signoff's arcs check disagrees
       with it at one point of each hold table (the tool rows of
       signoff/pending).
   * - 4
     - The only check of the search on a real cell is a listed miss
       (kit-dfrbp-least-dq).
     - medium
     - Run the kit's case with 18.6 ps full ramps, or measure its reference
       again.
     - partly met. With full ramps the far end of the bracket is 1.2 ps off
       flat and the search stops, as the architecture requires. A second
       case, kit-dfrbp-char-bench, loads Q_N with 5 fF as char's bench does
       and finds 346.9 ps at 149.3 ps, within 2 ps. With Q_N open the case
       stays a listed miss, and plan:second:dfrbp_search stands on
       signoff/pending.
   * - 5
     - The hold's checks compare with the least D-Q of the whole search, not
       with the D-Q of the undisturbed probe.
     - low
     - Take the reference from the hold's far-end probe.
     - kept, as the specification words it. Finding 1's fix leaves the first
       transition within 0.5 ps of the least.
   * - 6
     - reports/char/summary.md called the jobs' wall time CPU time.
     - low
     - Record ngspice's CPU time, or label the column.
     - fixed. The column is labelled wall time, which is CPU time only where
       every worker has a core.



Review of the proof block
-------------------------

The proof block adds block/ (the Verilog, the flow set-up, keep.tcl and
holdcheck.tcl), the holdcheck bench, the wrong-corner fault and one change
to char/: the typical corner now chooses the side state of every
combinational arc group for all three corners. A reviewer who had no part in
the work read the block's files, tests/holdcheck.test, its report fixture,
the fault patch, the Makefile target and the signoff entries, with the
specification's hold definition, the architecture's sections
Characterisation and Proof block, and findings 1, 9 and 14. It reran
copies of signoff's typical and fast holdcheck decks in a scratch folder
with one ngspice thread, at 10, 2 and 1 ps steps and with the bracket moved.
It did not run OpenSTA, the flow or signoff, did not open the routed
database, and judged the tests against the team's rules without running
them. The review was of the first version of holdcheck, whose plain
bisection gave 210.32 ps at the typical corner.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 3 37 7 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - Clk-Q is not monotonic in the added delay. At typ_1p20V_25C it is
       1.09 ps late at 125 ps and 0.55 ps late at 200 ps, the same at 10, 2
       and 1 ps steps. A plain bisection skipped the bump by 0.005 ps and
       returned 210.32 ps; with the bracket 4 ps lower it returned 110.41 ps.
     - high
     - Define the simulated slack as the least added delay at which the
       criterion fails: scan from the early end, then bisect the first
       failing step.
     - fixed. holdcheck.tcl scans in 10 ps steps and bisects to 0.5 ps.
       holdcheck-search-hump finds 120 ps under a synthetic bump with the
       bracket centred at 86 and at 90.2 ps.
   * - 2
     - The first reading of the typical corner (120 ps) came mostly from
       finding 1. With the first failure the typical gap is about 17 ps of
       hold; the fast corner's 39 ps stands.
     - high
     - Rerun all corners after finding 1 and report both holds at each.
     - done. The proof block note, section Hold check, gives the three
       corners. The row misses at typ (+17.19 ps) and fast (+38.12 ps) and
       stands on signoff/pending for a decision of the specification.
   * - 3
     - The wrong-corner fault cannot be caught by chain_hold_slack_error
       even with a correct simulation. OpenSTA's slack moves by -8.1 ps and
       the difference by +6.9 ps, because the typical Liberty's later Clk-Q
       is offset by its longer hold. Only the arrival error moves far.
     - high
     - A change of the specification, such as a bound on the data arrival
       at the capture D.
     - open. holdcheck prints arrival_error_ps for the study, and
       dasizer:faults:wrong_corner_liberty stands on signoff/pending.
   * - 4
     - The reconvergence credit was read but not used, so the simulated
       capture edge was 1.4 ps late.
     - medium
     - Place the capture edge at the arrival plus uncertainty plus the
       credit, as the required time does.
     - fixed. holdcheck-setting expects 0.1732 ns on the worst typical
       path.
   * - 5
     - Warnings before the first section were never read, and a net without
       parasitics would be timed on pin capacitance alone.
     - medium
     - Fail on any OpenSTA warning or error, and require every connected
       driver to carry parasitics.
     - fixed. Any ``[WARNING`` or ``[ERROR`` line fails, and
       report_parasitic_annotation must list only outputs that the report
       gives as open (the flip-flops' QN). Six report tests cover it.
   * - 6
     - The tests missed the bump, the 1 ps margin, the 10% level, the signs,
       most missing fields and several SPEF faults.
     - medium
     - Add the cases and move main's checks into a procedure.
     - fixed. holdcheck::path_setting, holdcheck::judge and
       holdcheck::sign_agree are tested, with 0.99 and 1.01 ps, 9.9% and
       10.1% of the rail, both orders of the signs and a zero, every path
       field, a branched SPEF net and a missing or unknown unit.
   * - 7
     - The capture's output load was the launch's, and the wire resistance
       was the sum over the net's branches.
     - low
     - Take the capture's own Q net, and the path resistance through the
       SPEF tree.
     - fixed. holdcheck-spef-net and holdcheck-spef-branch cover the walk.
       The clocks stay ideal ramps at the pins, with OpenSTA's pin slews.
   * - 8
     - The simulated hold used the arrival of the last probe.
     - low
     - Keep the arrival of the probe that sets the slack.
     - fixed. Arrivals are kept by added delay.
   * - 9
     - keep.tcl claimed that the other cells had no kit equivalent, but
       cfg_lat_1 and rmux4_1 have the functions of sg13g2_dlhq_1 and
       sg13g2_mux4_1.
     - low
     - Correct the comment and count the masters in the final database.
     - fixed. Our Liberty gives no cell_footprint, so the footprint-matched
       repair steps exchange none of them; signoff's routed check counts
       16, 16, 8 and 8.

Found while building the block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- rmux4_1's data arcs took the ``when`` of the slowest side state at each
  corner, and the slow and fast corners chose different states, so OpenSTA
  could pair none of those groups across the flow's corners (16 STA-1111
  warnings). The typical corner now chooses for all three, and
  char-mux-groups-corners holds the committed files to the same groups.
- With the ports constrained to their sides, detailed routing ended with
  one Metal1 spacing violation at cfg_dffms_1's Q, which sat 0.125 um from
  the cell's side. The generator now keeps every cell's Metal1 at least
  0.14 um from its sides (place-inset-at and place-inset-past), so
  cfg_dffms_1 is 23 sites wide, and the block routes clean with its ports
  on their sides.


Review of the Metal1 inset and the shared side states
-----------------------------------------------------

A reviewer who had no part in the generator's Metal1 inset or in the
typical corner's choice of side states for every corner read both changes:
tcl/draw.tcl, tests/place.test, char/char.tcl and char/jobs.tcl with their
tests, the rest of tcl/draw.tcl, rmux4_1's cell file and the kit
generator's contact drawing. In a clone it ran the char and place tests,
built the four cells and a copy of rmux4_1 with one gap widened, and
compared the rmux4_1 groups of the Liberty files before and after the
change. It did not run make, char, signoff or the flow. The fixes in the
table came after its reading and were not read by it.

.. list-table::
   :header-rows: 1
   :widths: 3 37 7 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - Metal1 of a cell's own wiring block had no bound. rmux4_1's S0 and S1
       pins sit 0.09 um inside the column end, and a copy with one gap
       widened by 0.04 um built at 19 sites with them 0.13 um from both
       sides.
     - high
     - Measure the built Metal1 and fail the build when it is nearer a side
       than the inset.
     - fixed. tcl/build.tcl checks every LEF it writes
       (dasizer::check_inset). tests/budget.test holds 0.140 um, fails 0.135
       um on either side, a garbled rectangle and a LEF with rails only, and
       checks the four committed LEFs.
   * - 2
     - 0.14 um is the least inset of the four kit neighbours, not of the
       kit, which has pins 0.105 um from a side (sg13g2_and2_1). The only
       evidence that it is enough is one clean route.
     - low
     - Correct the comment and say the bound is empirical.
     - fixed in the comment. The block is routed in every CI run, and
       signoff's routed check fails on any DRC violation.
   * - 3
     - The recess comment left out the Metal1 end that the code subtracts.
     - low
     - Name the kit generator's horizontal enclosure.
     - fixed.
   * - 4
     - The place tests measured the left side only, and no case left an odd
       5 nm to share.
     - low
     - Check both sides and add the odd case.
     - fixed. place-inset-at gives 0.145 um on both sides and
       place-inset-odd 0.145 and 0.150 um.
   * - 5
     - With ``-write 1``, arcs results kept from an older run are written
       whatever side states they used.
     - medium
     - Compare each arcs result with the typical choice when the Liberty is
       assembled.
     - fixed. char::check_sides stops the run and names the corner to run
       again (char-sides-agree, char-sides-stale and char-sides-count).
   * - 6
     - Nothing shows what imposing the typical choice costs at the slow and
       fast corners. Today the groups that changed moved by 0.11 ps at
       most, but a cell whose side states rank differently at 125 C would
       get an optimistic table.
     - medium
     - Time the side states at the bench point of every corner and fail
       past a stated tolerance.
     - open. It costs 64 more points a corner for rmux4_1 and a tolerance
       that the specification does not give.
   * - 7
     - A combinational cell missing from the side states failed with Tcl's
       own message.
     - low
     - Give it a clear error.
     - fixed (char-sides-missing).

Review of the hold grid
-----------------------

The hold now comes from a fixed grid of clock-to-data times scanned from a
safe end, the searches carry the bench load on the slower output, and the
second data edge starts warm from the first. The change takes eleven
decisions beyond the architecture. A reviewer who had no part in it read
them at commit 8cd5d63:

#. The safe end never lies before the point at which the opposite ramp
   starts as the kept ramp ends, because at 516 ps and 2.5 ns data slews the
   specification's safe end puts the two ramps over each other. Sound.
#. A latch's output transition is the one with the kept data at the end of
   its plateau, and counts no earlier than the enable's crossing. Sound.
#. A safe end whose probe fails moves out along the grid to the first point
   that passes. Sound; on cfg_lat_1 at 18.6 ps data and 2.5 ns enable slews,
   falling D, the 30 grid points past the hold all passed.
#. Golden section stays in place of Brent's method. Sound, though the trial's
   figures are not kept in the repository.
#. Both data edges of one slew pair run in one job, rising first. Sound; see
   finding 1.
#. A bracket-end probe more than 0.1 ps below the least stops the search as
   a second minimum (finding 5).
#. The probe's window starts 0.2 ns plus the output's settling time before
   the data edge and stops that settling time after the last edge. Sound.
#. The bench output is chosen at the typical corner with each output loaded
   in turn. Sound.
#. holdcheck runs char's hold procedure in clock-to-data times, with the
   deck's period as the kept value's data-to-clock time. Sound for the
   chain's slews.
#. The sweep walks in by 1 ps from the grid's safe end. Sound; it agreed with
   the Liberty within 0.2 ps at both edges.
#. A job's CPU time is read from /proc/self/stat, its own and that of the
   ngspice processes it closed. Sound.

What was read and run
~~~~~~~~~~~~~~~~~~~~~

The reviewer read the specification's and the architecture's sections on
characterisation, the issue, the change to char/, block/holdcheck.tcl and
tests/, doc/characterisation.md, reports/char/summary.md, doc/block.md and
signoff/pending. In a scratch clone it ran ``make cells``, ``signoff
extract``, ``tclsh tests/all.tcl char`` (80 passed, the two listed misses
failing as listed), tests/sweep.tcl (590 points, 3.3 CPU minutes), the FO4
job at typ_1p20V_25C and five search jobs at typ_1p20V_25C through its own
driver, with cold and warm starts. It did not run the whole Liberty,
holdcheck, tests/kit_search.test, ``.ci/run`` or ``signoff run``.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 3 45 7 25 20

   * - No.
     - Failing case
     - Severity
     - Suggested fix
     - Status
   * - 1
     - The hold moves with the kept transition, which a search knows only to
       its tolerance. cfg_dffms_1 at typ_1p20V_25C, 18.6 ps slews, falling
       D: a warm search put it at 45.1 ps and gave 132.8 ps, a cold one
       45.6 ps and 131.9 ps. cfg_lat_1 gave 25.2 and 23.8 ps.
     - medium
     - Put the kept transition on whole ps, as the sweep does, and state the
       spread that remains.
     - fixed in part. char::search::whole_ps rounds it (char-kept-whole-ps),
       and doc/characterisation.md states that two searches whose least
       times round apart still differ by about 1 ps.
   * - 2
     - doc/block.md still described holdcheck's old scan and its figures.
     - medium
     - Run holdcheck again and update the note and the pending rows.
     - fixed. holdcheck ran at the three corners in ``signoff run``, and
       doc/block.md and signoff/pending carry its figures on the grid.
   * - 3
     - The Liberty grew dearer (5932 probes, 43.3 core-minutes), and a warm
       bracket checked its far end, with up to 8 moves, before the near end
       that refuses most of them (42 of 55 fell back).
     - medium
     - Check the near end first and record the new cost.
     - fixed. The near end goes first, so a refusal costs one probe
       (char-warm-fall-back-count), and reports/ci_time.md and
       plan:budget:liberty give the measured cost.
   * - 4
     - tests/sweep.tcl alone took 3.3 CPU minutes against the 2 that the
       architecture gives all tests.
     - low
     - Shorten each point's transient, or price the sweep.
     - open. The walk over the whole safe side stays, as the issue asks, and
       reports/ci_time.md gives the tests' time. Stopping each point 0.2 ns
       earlier took the sweep from 2 min 48.6 s to 2 min 48.9 s of wall time
       here, so the window stays.
   * - 5
     - The second-minimum check can never fail for a flip-flop, whose far end
       lies a clock-to-data time above the least.
     - low
     - Say so, or add a check that can fail for a flip-flop.
     - fixed in the comment and in doc/characterisation.md, which say that
       it guards latches.

Review of the chain hold check at the Liberty's condition
---------------------------------------------------------

holdcheck now simulates OpenSTA's two parts of the chain's hold slack. The
arrival comes from the real launch with early data, the period slack from
the chain at its own 10 ns clock, and the hold from a capture deck in
which a ramp of OpenSTA's D slew drives the wire in place of the launch,
because the launch cannot send its two values the least-D-Q time plus the
hold apart. The OpenSTA report reader and the SPEF reader moved into files
of their own, and char/ now writes each hold into the table of the data
edge after the clock. A reviewer who had no part in the change read it on
the working tree before its commit.

Points that hold up
~~~~~~~~~~~~~~~~~~~

* The edge fix. A search with a rising captured value drops D after the
  clock, so its hold belongs to the falling table, and at the slow table
  point the capture deck gives 278.6 ps against the new table's 274.8 ps
  and the old one's 242.9 ps. tests/kit_search.test now also reads the
  kit's own tables, which pair the rising table with D rising after the
  clock.
* No check passes silently. The kept and raced crossings are required
  measures, a pass without both output crossings stops the run, and the
  report reader refuses any line or path that it does not understand.

What was read and run
~~~~~~~~~~~~~~~~~~~~~

The reviewer read the specification's and the architecture's sections on
the proof block, the change to block/, char/char.tcl and tests/, and the
kit's Liberty. It ran ``tclsh tests/all.tcl holdcheck sta_report spef
char`` (165 passed, the two listed misses failing as listed) and six
slow-corner capture-deck hold searches through holdcheck's own procedures.
It did not run OpenROAD, signoff, the chain deck, tests/second.test or
tests/holdcheck_second.test.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 3 45 7 25 20

   * - No.
     - Failing case
     - Severity
     - Suggested fix
     - Status
   * - 1
     - The constraint index is too coarse for the block's slews. At the slow
       corner the capture deck gives 278.6 ps at 18.6 ps D and clock slews
       and 423.5 ps at 516.4 ps D slew, both within 4 ps of the table, but
       266.8 ps at 50.9 ps D slew where the table's straight line reads
       284.4 ps, and 263.9 ps at 150 ps where it reads about 324 ps. The
       table is pessimistic by up to about 100 ps between 50 and 400 ps,
       and chain_hold_slack_error misses at slow by +26.35 ps.
     - medium
     - Add constraint index points where the block's nets sit, or keep the
       slow miss on signoff/pending with this cause.
     - open. dasizer:spec:chain_hold_slack_error states the cause. An
       index point changes the characterisation grid that the architecture
       sets, and the Liberty's run time with it.
   * - 2
     - The ramp deck cannot see the real launch. Its D slew is OpenSTA's,
       which comes from our own Liberty's Q slew table, so a wrong slew
       table would show on both sides. The hold sits on a flat tail of D-Q
       (0.015 ps of D-Q per ps at slow), so 0.1 ps of D-Q moves it 7 ps.
     - medium
     - Measure the capture D's slew in the arrival run and print its error,
       and record the stand-in where the design is described.
     - fixed in part. holdcheck prints data_slew_error_ps, the raced
       transition's 20% to 80% time at the capture D in the arrival run
       less OpenSTA's D slew. The stand-in is written in doc/block.md, and
       plan:spec:chain_hold_launch puts the question to the specification.
   * - 3
     - Stale records: the pending rows of chain_hold_slack_error,
       wrong_corner_liberty and the arcs holds of both storage cells, and
       the architecture's tool fact that quotes 135, 425 and 2070 ps as
       rising-D holds, which the Liberty now files under falling D.
     - medium
     - Rewrite the rows and the paragraph.
     - fixed in signoff/pending from the signoff run of this change. The
       architecture's paragraph is not the project's to edit, and the
       closing note of the issue names it.
   * - 4
     - tests/holdcheck_second.test said that its cases cannot tell a
       swapped edge, while the slow table point can (274.8 against 242.9
       ps), and the file adds three OpenROAD runs, an extraction and three
       hold searches to tests over their budget.
     - low
     - Correct the comment and time the file.
     - fixed in the comment. reports/ci_time.md gives the tests' time.

Mutation draw of char/ and holdcheck
------------------------------------

A draw of 40 single-token mutants of char/search.tcl, char/liberty.tcl and
block/holdcheck.tcl (seed 20261220, at f69e25f) was run against
tests/char.test, tests/liberty.test and tests/holdcheck.test. The tests
killed 20. Two of the 20 survivors cannot change behaviour, and the other 16
were behaviours that no test pinned down. holdcheck has since been split
into block/sta_report.tcl, block/spef.tcl and block/holdcheck.tcl, and every
gap still has code to test.

The draw's own patches did not come with it, so each gap was planted again
as a single-token patch on a copy of the project (without .git and with
build/extracted), and the test file was run on the copy. The copy without a
patch passed every case of the five files apart from the two listed misses.
Every patch below was killed. The patches are not committed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Gap
     - Planted patch
     - Cases that kill it
   * - the hold search's probe count
     - ``$count + $steps`` to ``-``
     - char-hold-probes (which came in after the draw), char-hold-bisection-met
   * - a probe without a D-Q
     - ``{pass dq}`` to ``{pass}``
     - char-probe-no-dq
   * - D-Q at exactly the least plus 1 ps
     - ``<=`` to ``<`` in ``char::search::within``
     - char-margin-exact, char-hold-scan-limit-met, char-hold-bisection-met
   * - a tie of side states keeps the first
     - ``>`` to ``>=`` in ``char::slowest``
     - char-slowest-tie, char-slowest-tie-reversed
   * - -0.0 written as 0
     - ``"-0"`` to ``"0"``, and ``"-0.0000"`` to ``"0.0000"``
     - liberty-negative-zero
   * - interpolation at and past the last index point
     - ``$i < $last`` to ``<=`` in ``char::locate``
     - specify-interpolate-far-corner
   * - a function in two pairs of parentheses
     - ``while`` to ``if``, and the code at f69e25f
     - specify-function-parentheses, specify-function-parentheses-specify
   * - a missing routed database
     - the odb dropped from the list of files to check
     - holdcheck-no-routed-block
   * - the capture clock's waveform
     - the preparing edge ``-`` to ``+``, the added delay ``+`` to ``-``,
       and a fall at a third of the way to the next rise
     - holdcheck-stub-clock-chain, holdcheck-stub-clock-capture,
       holdcheck-stub-windows, holdcheck-clock-pulse
   * - the wire's pi model
     - ``/ 2`` to ``/ 3``
     - holdcheck-deck-chain, holdcheck-deck-capture
   * - the arrival measure's window
     - ``$raced - $launchRamp`` to ``+``
     - holdcheck-stub-windows
   * - the arrival's time
     - ``race_at - base`` to ``+``
     - holdcheck-stub-arrival
   * - an empty SPEF node name
     - ``||`` to ``&&`` in ``spef::node``
     - spef-empty-instance, spef-empty-pin
   * - the output load is the greater of OpenSTA's two values
     - ``max`` to ``min`` for the total, and for a load pin
     - sta-report-setting-output-load, sta-report-setting-output-load-reversed,
       and for a load pin also sta-report-report-net and sta-report-setting
   * - a missing kit Liberty
     - ``![file exists]`` to ``[file exists]``
     - holdcheck-no-kit-liberty
   * - an empty SIGNOFF_CORNER
     - ``||`` to ``&&``
     - holdcheck-empty-corner

The holdcheck-stub cases run ``holdcheck::run``, ``holdcheck::arrival`` and
``holdcheck::probe`` against a session whose channel is held in the test
(tests/stub_ngspice.tcl). It keeps every line that it is sent and answers
each echo with fixed measures, so the PWL sources, the measures and their
windows, and the figures drawn from the measures are checked without ngspice.
To reach the arrival without ngspice, the arrival runs moved out of
``holdcheck::main`` into ``holdcheck::arrival``.

Two gaps were weaknesses rather than untested lines, and the product changed
with their cases. ``char::bare`` now strips every pair of parentheses that
encloses the whole function, so ``((IQ))`` is IQ, where before it came back
unchanged and the cell's specify block failed. ``spef::node`` now fails on a
node with an empty name on either side of its colon, where before ``:D``
became ``/D``.

Review of the settings study and the settled probe
--------------------------------------------------

The setup and hold probes now run at settings that char/study.tcl chose
from 1 ps sweeps against a 1 ps step, start from the levels that one
preparation run for each data edge leaves (as initial conditions), end
sooner after their last edge, fail a D-Q more than 1 ps below the least as
well as above, and restart the setup bisection from a lower D-Q. The setup
and hold tables moved to 18.6, 96.6 and 516.4 ps. A reviewer who had no
part in the change read it at commit 81d0fe7.

Points that hold up
~~~~~~~~~~~~~~~~~~~

* The bisection restart cannot loop. Each new start lowers the least by
  more than 0.1 ps and the search stops after eight. In a flip-flop it acts
  only where golden section missed the minimum, and a latch's plateau end,
  the two-sided criterion and the least then use the same value.
* At slow_1p08V_125C with rising D at 96.6/18.6 and 18.6/96.6 ps slews the
  1 ps reference, reltol 1e-3 at 2 ps and reltol 1e-4 at 2 ps gave the same
  holds (255.28 and 305.72 ps).

What was read and run
~~~~~~~~~~~~~~~~~~~~~

The reviewer read the specification's "Characterisation method" and "Proof
block", the architecture's "Characterisation", "Budgets" and tool facts,
the diff from bc4e34e, the uncommitted documents and reports/char/study.md.
It ran probes and searches on a copy, at 1 ps steps over the typical
96.6 ps hold tail's bump and at the slow corner's mixed slews, and read the
study's sweeps. It did not run the Liberty build, holdcheck, the tests, or
a comparison of the settled start with the full probe at 516.4 ps or on
sg13g2_dfrbp_1.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The study's error measure fitted a cubic to D-Q less the reference's,
       which takes up a smooth offset. At slow_1p08V_125C, rising D and
       96.6 ps slews, reltol 1e-3 at 2 ps reads the hold tail 0.049 ps
       nearer the margin than the reference, relative to each least, and
       the chosen setting passed with 0.0063 ps rms. On a tail falling
       0.016 ps for each ps that moves a hold by about 3 ps.
     - medium
     - The study bounds that offset apart, over the flat points of the hold
       tail within the margin: at most the hold's 2 ps times the tail's
       0.01 ps/ps. reltol 1e-3 at 2 ps reads 0.049 ps and reltol 1e-4 at
       2 ps 0.013 ps, which is now chosen at 4% more iterations.
     - study-tail-offset, study-tail-offset-bump (a smooth 0.05 ps bump is
       found whole), study-tail-offset-margin, the choice cases just past
       each bound; reports/char/study.md
   * - cfg_dffms_1's hold at typ_1p20V_25C, rising D and 96.6 ps slews
       passes a bump at 146 to 148 ps that peaks 0.998 ps above the least
       at the reference and 0.999 ps at the chosen setting, so the hold
       (111.6 ps, or about 155 ps at every 5 ps setting) is decided by
       2 fs, which the reference cannot resolve and the sweeps around the
       hold do not reach.
     - medium
     - Each search reports its headroom, the margin less the largest
       distance from the least over the passing probes from the hold
       outward. Entries whose headroom is below the chosen setting's tail
       offset stand on signoff/pending as unresolved
       (plan:spec:hold_headroom). The measures still come back through
       echo at 6 digits.
     - char-headroom, char-headroom-reversed; the headroom column of
       reports/char/summary.md
   * - holdcheck's decks run at the new settings, which the study did not
       cover, and holdcheck took 3.7 to 4.5 minutes a corner in
       ``signoff run --only spec`` against 112 to 156 s before.
     - low
     - The CI time report records the 2-core time of signoff run with
       holdcheck at the new settings. The chain deck keeps the probes'
       settings.
     - reports/ci_time.md
   * - ``char::internal_nodes`` took every instance line for a device, so a
       hierarchical netlist would leave a sub-instance's nodes to the
       operating point. The levels pass through echo's 6 digits (at most
       about 5 uV), and the settled start was compared with the full probe
       on the 16 study cases only.
     - low
     - An instance of anything but the kit's transistors is refused. The
       other two points are left as they are.
     - char-inner-nodes, char-inner-nodes-hierarchy
   * - The shorter tail has no check of its own: a master left metastable
       for more than about 150 ps could flip after the stop and pass. The
       least time from one D-Q after the opposite crossing to the level
       read over the rebuilt summary is 147 ps, against 289 ps before.
     - low
     - Not changed. A second level read before the stop would stop the
       searches on probes that are still resolving in the failure region,
       which the search expects.
     - none

Second mutation draw
--------------------

A second draw of 40 single-token mutants (seed 20261221, at bc4e34e) of
char/search.tcl, char/liberty.tcl, char/jobs.tcl, block/holdcheck.tcl,
block/sta_report.tcl and block/spef.tcl was run against the quick test
files that source each file. The tests killed 22. One survivor needs
/proc/self/stat to have fewer fields than Linux writes and cannot change
behaviour; the other 17 were behaviours that no case pinned down. Eight
lie in the point benches of char/jobs.tcl, which only ``make lib`` runs,
so tests/points.test now runs them against the stub ngspice session of
tests/stub_ngspice.tcl. Every gap's code still exists, though the search
probe's window now opens at the settled start's lead time and ends on the
probe's own tail.

The draw's patches did not come with it, so each gap was planted again as a
single-token change on a copy of the project (without .git), and the gap's
test file was run on the copy. Every change below was killed. The changes
are not committed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Gap
     - Planted change
     - Killed by
   * - a slew or constraint index starting at 0
     - ``<= 0`` to ``< 0`` in ``char::check_index``
     - liberty-index-zero-slew, liberty-index-zero-constraint
   * - all eight threshold lines of the header
     - ``output_threshold_pct_fall`` 50 to 20
     - liberty-library
   * - a module declared on the text's first line
     - ``$module >= 0`` to ``> 0`` in ``char::place_specify``
     - specify-first-line-module, specify-first-line-module-alone
   * - an inverted output's D-Q on its own edge
     - ``$rises`` to ``$value`` in the probe's D-Q measure
     - points-probe-inverted-edge, points-probe-inverted-edge-falling
   * - the FO4 slope is the mean of rise and fall
     - ``$fall_slew`` to ``$rise_slew``
     - points-fo4-means, points-fo4-means-reversed
   * - a combinational point's first-edge energy
     - ``$idle1`` to ``$idle0``
     - points-comb-energy
   * - a combinational point that settles is accepted
     - ``![char::settled ...]`` to ``[char::settled ...]``
     - points-comb-settles, points-comb-energy
   * - the clocked point's first clock pulse
     - ``+ $ramp`` to ``- $ramp`` in ``return1``
     - points-clocked-pulse, points-clocked-energy
   * - the clocked point's first-capture energy
     - ``idle1b`` to ``idle1a``
     - points-clocked-energy
   * - a hold probe runs until the data's return has settled
     - ``+ $dataRamp / 2`` to ``-`` in the probe's last edge
     - points-probe-return-settles
   * - the probe's earlier ramp starts where its window opens
     - ``max`` to ``min`` in the probe's edge
     - points-probe-earlier-ramp-clock, points-probe-earlier-ramp-data
   * - falling-D data with a kept value of 1
     - ``1 - $kept`` to ``1 + $kept`` in ``holdcheck::data_wave``
     - holdcheck-data-wave-kept-one
   * - the log line's other pins in fF
     - ``1e3`` to ``1e6``
     - holdcheck-path-line
   * - holdcheck's hold scan reaches the nearer of the reach and the kept
       transition
     - ``max`` to ``min`` in ``holdcheck::hold_search``
     - holdcheck-hold-near-end, holdcheck-hold-near-end-reach
   * - an arrival one unit of the last digit from the D pin's time
     - the tolerance 1.5e-4 to 1e-4, and to 2.5e-4
     - sta-report-arrival-one-unit-below, sta-report-arrival-two-units
   * - a pin line before its net's Driver pins heading
     - ``![dict exists $net list]`` to ``[dict exists ...]``
     - sta-report-pin-before-list
   * - SPEF's milli prefix
     - ``M 1e-3`` to ``M 1e3``
     - spef-milli
   * - a prefix that SPEF does not define
     - ``eq`` to ``ne`` in ``spef::scale``
     - spef-prefix-undefined

Two gaps changed the product with their cases. The arrival check's
tolerance is now 1.5e-4 ns, half a unit past the report's last digit, where
1e-4 refused an arrival one unit below the D pin's time and accepted one
above it, by floating-point rounding. The log line of holdcheck's worst
path is built by ``holdcheck::path_line``, so that a case can read it.

One survivor of the draw was a listed miss. kit-dfrbp-char-bench fails on
its figure, and a mutant made it fail on an error instead, which the runner
counted as the same miss. tests/misses now states each miss's failure, the
result it gives, the error it raises or the code it returns, and
tests/runner.tcl counts a miss only when it fails that way: one that fails
another way, or passes, fails the run (tests/runner.test).


Review of the paper benches
---------------------------

The paper benches add char/paper.tcl, run by signoff as the [[bench]]
entries dffms, lat, rmux4 and rbuf, and let ``char::search_job`` take its
session and probe from the job, so that char's searches run on the paper's
circuit. The plan's review asked for three cases that this change brings:

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Plan row
     - What it asked for
     - Covered by
   * - 18
     - the energy ratio as the greatest of three regimes' ratios, 1.25 on
       the made-up case
     - paper-energy-ratio-greatest (1.25), with the greatest in the other
       two regimes in paper-energy-ratio-greatest-active and
       paper-energy-ratio-greatest-hold1
   * - 19
     - setup and hold of both cells of a storage pair on the paper bench
     - the dffms and lat benches print both cells' setup and hold at every
       corner (doc/comparison.md)
   * - 25
     - a quarter of the data driver's energy for each of four instances
     - paper-second-shared-energy-rmux4_1 and
       paper-second-shared-energy-sg13g2_mux4_1 against a deck of the driver
       and four instances on their own supplies, and the whole-driver cases
       that must fail that comparison

What was read and run
~~~~~~~~~~~~~~~~~~~~~

A helper that had no part in the change read the specification, the
architecture, the plan's review and the diff of commit 70f8af6. It ran the
committed char/paper.tcl for all four benches at typ_1p20V_25C and for
dffms, lat and rmux4 at the other two corners, with its own header of each
corner in place of signoff's, and tests/paper_second.test. It swept
cfg_lat_1 through the bench's own probe in 10 ps and 1 ps steps, and ran a
copy of the fanout-4 deck with more measures. It did not run
``signoff run``.

It found these parts sound: D-Q from the D pin; setup, hold and the
least-D-Q time at the pins, within 0.5 ps of the drivers' input times at
typ; Clk-Q with data 8 FO4 early; the push-out's reference one FO4 past the
far end, within 1.3 ps of probes 500 and 700 ps out; two whole cycles in the
energy window of both a flip-flop and a latch, within 0.004% of eight; the
clock driver's energy at holding 0 (6.247 fJ against a hand figure of
6.137 fJ); the typical corner's choice of output in every corner's run; and
missing measures stopping the run.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 3 37 7 27 26

   * - No.
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - 1
     - cfg_lat_1 with rising D at slow_1p08V_125C has two basins on its
       plateau, 350.41 ps near 170 ps and 351.10 ps near 340 ps at the
       drivers' inputs, with a bump 4.4 ps over the least at 270 ps. The
       search settles in the far basin and the setup bisection stops at the
       bump: setup 309.53 ps and hold 26.81 ps, against about 138 ps and
       160 ps by the words of the definition.
     - high
     - Kept as the measured case on signoff/pending
       (plan:spec:latch_plateau_bump). 309.53 ps is the setup that no earlier
       data violates, and 26.81 ps its hold; the specification's words give
       the other pair. char's own tables show the same at slow. Which one is
       meant is a question for the specification, and a scan of the whole
       plateau would add about a quarter to the Liberty's probes.
     - no case yet; the pending row
   * - 2
     - The issue's hand sum for rmux4_1's fanout-4 delay (the driver's table
       at four lumped pin capacitances plus rmux4_1's table) reads 473.27 ps
       against the bench's 426.42 ps. The review's copy of the deck took
       112.9 ps to the pin, not 160.5 ps, and 313.5 ps from the pin to X:
       the sum counts the charge behind the pass gates twice.
     - medium
     - The issue's case stays as a listed miss with that cause. A case from
       the pin to X against rmux4_1's table at the bench's own pin slew was
       added.
     - paper-second-mux-pin-delay; paper-second-mux-delay (listed miss)
   * - 3
     - The shared-energy check took both sides from one run of identical
       instances, so it could not fail, and a bench that charged the whole
       driver to one instance would have passed. The kit's sharing was not
       checked.
     - medium
     - The check now takes the figure through ``paper::mux_energy``, the
       bench's own path, and compares it with a deck written in the test, the
       driver and four instances each on its own supply, for both cells.
     - paper-second-shared-energy-*, paper-second-whole-driver-*
   * - 4
     - doc/comparison.md was not committed, rows 18, 19 and 25 had no entry
       here, and char/comparison.tcl wrote fixed conclusions (less energy in
       every regime, a loss at fanout 4, device counts) whatever the run
       gave.
     - medium
     - doc/comparison.md is written from the CI's run and committed. Each win
       or loss is read from the ratios, and device counts from the
       netlists; the output widths left the generated text.
     - comparison-energy-words-*, comparison-sense, comparison-devices
   * - 5
     - No second simulation covered the setup or push-out that the bench
       reads at the pins. A latch's least-D-Q time is wherever the golden
       section stopped on its plateau. The characterisation note counted the
       select drivers' supply in a mux's energy.
     - low
     - The 1 ps sweep now also gives cfg_dffms_1's setup at the pins and its
       Clk-Q push-out, both data edges. A latch no longer prints where its
       least D-Q lies. The note was corrected.
     - paper-second-setup-*, paper-second-pushout-*

The hold on the paper bench is read from the same pin crossings as the
setup, but no second simulation of it runs on this bench. char's hold
search is compared with a 1 ps sweep on char's own bench in
tests/second.test.

A finding in use
----------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every rmux4_1 delay group had a ``when``, so OpenSTA disabled it under
       tied pins and timed no path.
     - high
     - Each pin pair keeps a group without a ``when``, a select pin a
       non_unate one of the slower tables.
     - tests/constants.test
