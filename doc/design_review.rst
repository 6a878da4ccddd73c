Design review record
====================

The plan was reviewed twice before design work: once as first written (R1–R10) and once after the first
release (R11–R24), with five more cases from a second reading of the plan (S1–S5). R25–R37 come from
the review of the second and third releases, and R38–R42 from a reading of the plan's third revision by
hand calculation. Where a later part of the plan builds the fix, the state says so and the row stays open.
Every finding below was shown by a concrete failing case. This table keeps, for each, its severity, the fix
or the reason for none, the test or run that shows it, and its state. A state names the run that gives
its figure and says whether the figure comes from the schematic (transistors in ngspice) or from the model.

Severity: *high* stops the loop from locking or calibrating, or breaks a row; *medium* costs margin on a
row or makes a check unsound; *low* is a slip in a figure or a document.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - A noiseless loop settles to a constant offset, so a "both values in every window" lock test never
       passes and the search walks all bands to CAL_FAIL.
     - high
     - Window samplers d4 against d0 ± Δ; lock after 4 clean windows of 16 ``lclk``, loss on a window
       outside.
     - ``samp``; ``logic`` cases; ``model`` cold start
     - Met on the logic: lock declared in every cold start and never with a 30 ps sampler offset (``logic``, model). Window samplers: Δ 15.5 / 19.5 ps (``samp``, tt, schematic, first release). The fitted model declares lock in noiseless cold starts at tt, ss and ff (``model``, whole sign-off run of 3d6993c, model).
   * - R2
     - At 1.6 GHz in band 0 the pump drives ``vctrl`` past the window and the line locks in subthreshold
       with a large static error.
     - high
     - ``vmon`` flags the window's ends; the band search moves on at ``vc_hi``; the pump is clamped.
     - ``pdcp`` clamp cases; ``logic`` and ``model`` cold start at 1.6 GHz
     - Clamp met at tt and ss with up or dn held on: 18.9 / 26.3 mV and 24.8 / 32.0 mV outside the window ends (``pdcp``, schematic); at ff 21.8 / 25.2 mV (``pdcp``, schematic, with the node shunt kept across the deck's resets). The band search at 1.6 GHz ends in a band holding T inside the search thresholds (``logic``, model; ``model`` at tt and ff on the first-cut receiver).
   * - R3
     - Switching ``cg`` while two taps are high cuts two output pulses at every enable, standby and wake.
     - high
     - ``cg`` changes only while the line is drained (drain and arm).
     - ``enable`` (rows ``enable_*``)
     - Met at tt, ss and ff: no runt, no pulse with ``cg`` = 0, none missing through an enable, a standby
       entry, a wake with ``vctrl`` moved 30 mV and a disable (``enable``, rows ``enable_*``, ``stby_*``,
       ``wake_*``, schematic, whole sign-off run of ca9a7b6).
   * - R4
     - ``lclk`` comes from the gated clock, so standby stops the logic that must end it.
     - high
     - ``div8`` runs from the free-running ``ckf``; standby drains with the pump off first.
     - ``div``; ``logic`` standby cases; 10 µs standby on the model (``relock``)
     - Met. ``div8`` on ``ckf`` (``div``, schematic). The logic bench covers entry and exit, a 10 µs standby in
       which no output to the analog side moves, and ``stby`` during each search (``logic``, model). In the
       model's 10 µs standby ``vctrl`` moves by the pump's leakage only: −3.1 / −3.0 mV at tt, −7.3 / +12.4 mV at
       ss and −0.7 / −0.9 mV at ff at 1.6 / 3.2 GHz (``model``, whole sign-off run of ca9a7b6, model).
   * - R5
     - Re-arming with the held delay past one period pairs a stale ``fb`` edge; the loop can sit at two
       periods.
     - high
     - Arm only with the line drained and mask the first ``ref`` edge; harmonic samplers; loss starts a
       full band search from band 0.
     - ``pdcp`` mask; ``samp`` harmonics; ``logic`` two-period start and loss cases
     - Met on the logic: 1.6 → 3.2 GHz and 3.2 → 2.4 GHz input steps relock at one period, a two-period start
       is caught by the harmonic samplers, and a wake with the line moved by ±100 ps relocks at one period after
       a search from band 0, since the held band tunes about ±50 ps (``logic``, model). Mask: ``pdcp`` at tt and
       ss (schematic).
   * - R6
     - Receiver trim cannot meet ±12 % of T range and a 0.4 % step over the corner spread.
     - high
     - Trim stage built like a line stage on the line's bias and band capacitors.
     - ``rx``; ``rxdd``
     - Met at tt, ss and ff in the receiver's third cut (slvt legs, a bias diode for each leg set, band capacitors 1.4 × the line's units, square-up 2 P / 3 N): least range 14.0 / 13.8 / 13.1 % of T, worst step 0.32 / 0.34 / 0.36 % (``rx``, whole sign-off run, schematic). The DCC search on transistors at 60 % input ends 0.18 / 0.52 / 0.54 % from 50 % (``rxdd``, same run, schematic).
   * - R7
     - ``ref`` and ``fb`` edges differ in slew and load, so the line locks 10–19 ps off one period.
     - medium
     - Replica stage S0, dummy stage S5, every tap loaded alike.
     - ``loop`` (``static_phase_error``)
     - Met: static error d0→d4 0.94 / 1.49 / 1.43 ps at tt / ss / ff from the model's codes (``loop``, whole sign-off run, schematic). ``quad``'s nominal worst spacing with the line at T ± 2 ps: 0.72 / 0.72 / 0.74 % of T at tt / ss / ff (``quad``, single-corner runs, schematic).
   * - R8
     - Lock qualification and the DCC search on transistors far exceed CI's time.
     - medium
     - The transistor loop is a settling run from preset codes; run time printed.
     - ``loop`` prints ``wall_s`` and ``ms_per_point``
     - Shown: ``loop`` prints ``wall_s`` and ``ms_per_point``, and CI prints every bench run's wall time; the whole transistor deck solves with KLU (at tt and ss). Times of the whole sign-off run are in the bench guide.
   * - R9
     - The relock budget counted the settling residual twice and ignored leakage at 125 °C.
     - medium
     - Split static 2 + residual 2 + margin 1 ps; g ≥ 0.04; leakage fitted from ``pdcp``.
     - ``model`` (``relock``)
     - Relock met: 0.98 / 1.71 / 1.26 ps at tt / ss / ff against 5 ps from 100 ns after a 10 µs standby, with
       the idle pump's leakage measured without shunts and a drift of at most 12.4 mV at ss, 125 °C, against
       30 mV (``model``, whole sign-off run of ca9a7b6, model). Open: the wake arms the pump 45.5 to 46.8
       reference cycles after ``stby`` falls against its 30; the synchroniser and the drain-and-arm order need
       5 ``lclk`` at the least (``signoff/pending``, wake-overhead).
   * - R10
     - Load 46.0 fF, not 45.7; SAR mean rounding; samplers entering ``lclk`` logic unsynchronised.
     - low
     - Corrected in the plan; two-flop synchronisers on every sampler.
     - ``ckload``; ``logic``
     - Load ``ckload`` 64 × cpin + wire; two-flop synchronisers on every sampler input (``rtl/``, ``logic``).
   * - R11
     - Bands leave gaps outside tt: overlap −111 % at ss, −61 % at ff 125 °C 0.665 V.
     - high
     - Starve harder; range budgeted at the search thresholds.
     - ``dline`` (``band_overlap``) at the corners and crossings
     - Met at tt, ss and ff: each band tunes ≥ 14.6 % and adjacent bands overlap ≥ 52 % between the search thresholds (``dline``, schematic). At the four crossings the overlap holds (64.6–76.5 %) but the lock range misses at both temperature crossings: 2.93 GHz at ss −40 °C, 1.80 GHz at ff 125 °C 0.665 V; with every wire load doubled the line reaches only 2.94 GHz at tt and 2.48 GHz at ss (``make crossings``, ``make margins``, ``dline``, schematic). Open, listed.
   * - R12
     - The receiver's trim stage stops the clock at some codes and ``vctrl`` levels; the high clamp let
       ``vctrl`` reach vdd − 50 mV with ``up`` held on.
     - high
     - The trim stage passes the clock at every code over the window, every band, 40–60 % input; the
       clamps hold within 50 mV.
     - ``rx``; ``pdcp`` clamp cases
     - Receiver: no case without a clock at tt, ss and ff over every code at mid-window and codes −63/0/+63 at both window ends, bands 0 and 7, 40 and 60 % input (``rx``, whole sign-off run, schematic); at 60 % input code 0 passes the clock through the line (``rxdd``, same run). Clamps: as R2.
   * - R13
     - Duty met only by a hand-picked code; the line loses about 0.4 % of T a stage, so the outputs
       spread 1.5 % (tt) and 3.0 % (ss).
     - high
     - Duty-neutral stage (≤ 0.1 % of T a stage); the DCC code comes from a search in the same run.
     - ``dline`` duty shift; ``loop`` (``duty_loop``)
     - Met. Duty-neutral stage: 0.019 / 0.084 / 0.087 % of T a stage at tt / ss / ff (``dline``, schematic). The DCC code comes from the model's search, whose fits now carry the regenerator's pulse-width change, the receiver's trim at both search thresholds and the line at the period that locks; on transistors the outputs sit within 0.10 / 0.85 / 0.47 % of 50 % at tt / ss / ff (``loop``, whole sign-off run of 3d6993c, schematic).
   * - R14
     - At ss band 0 spans 286–332 ps, so the loop starts 8 % of T from lock, not 10 %.
     - medium
     - With R11.
     - ``loop`` prints ``init_err_ps``
     - Met: the loop starts 12.8 / 14.1 / 12.7 % of T from lock at tt / ss / ff (``loop`` ``init_err_pct_of_t``, whole sign-off run).
   * - R15
     - 25 ms a time point at 1 ps on 578 devices.
     - medium
     - A 2 ps step for settling, agreement and duty runs once confirmed at each corner.
     - bench wall times in CI's log
     - 2 ps confirmed against 1 ps in ``loop`` at tt and ss (static error within 0.04 ps, duty within 0.07 %); at ff a 2 ps step stops on the host driver's nodes, so ff runs at 1.5 ps. ``dline`` and ``rx`` confirmed likewise.
   * - R16
     - The kit's cards have no junction current, so a strike drove a node to 3.6 V.
     - medium
     - The strike bench clamps each struck diffusion through a stated junction.
     - ``strike`` (``node_peak_max_v``, ``node_peak_min_v``)
     - Met: one junction diode per diffusion kind on each struck net (saturation current 9.2e-20 A a fin, the BSIM-CMG default density on a 27 nm × 34 nm drain); nodes peak at 1.604 / 1.481 / 1.692 V and −0.905 / −0.815 / −0.963 V at tt / ss / ff, and no extra, missing or short pulse in 592 strikes a corner (``strike``, single-corner runs, schematic). A junction that small still lets a node pass a rail by up to 0.99 V.
   * - R17
     - Review findings split over two documents; block files open with long summaries.
     - low
     - One table (this one); one ``doc/`` folder; files open with a title only.
     - reading
     - One table (this one); documents in ``doc/``; the files written or rewritten in this release open with a title only. The style pass over the older files is the fourth release's.
   * - R18
     - Lock qualification twice on transistors is about 330 ns, 138 min a corner.
     - high
     - The transistor loop settles from the model's codes with the controls of a wake; qualification and
       searches run on the model.
     - ``loop`` ≤ 12 min a corner
     - Met in form: the transistor loop settles from the model's band, code and vctrl with the wake's drain-and-arm controls; qualification and searches run on the model. The bench takes about 33 to 36 minutes a corner in the whole sign-off run, most of it the model's fits, so the 12-minute budget is open.
   * - R19
     - A line that reaches one period only at the window's end locks outside the search thresholds and no
       band is kept.
     - high
     - Range budgeted at the search thresholds; overlap ≥ 10 % + 2 × margin.
     - ``dline``; ``model`` cold start at the range ends
     - Met at the corners: the line's range is read at the search thresholds (``dline``); the model's drift case holds lock at tt and ff (``model``, first-cut receiver). The 50 mV margin covers 65 °C of drift alone, or a 5 % supply step with 25 °C (``dline`` at tt, ss and their temperature and supply moves).
   * - R20
     - An input above the range drives ``vctrl`` to ``vc_lo`` in band 0 and the search hangs.
     - high
     - ``vc_lo`` ends the search: fallback band with ``low_margin``, or CAL_FAIL.
     - ``logic``: input above and below the range
     - Met on the logic: inputs at 3.7, 4.0 and 1.2 GHz end in a fallback band with ``low_margin`` or CAL_FAIL, never a hang (``logic``, model).
   * - R21
     - Loaded codes leave ``cal_done`` low; wake recalibrates with ``cg`` = 0 and the DCC code saturates.
     - high
     - ``cal_done`` means valid codes, searched or loaded; wake without them follows the cold-start order.
     - ``logic``: load, standby, wake; standby during each search
     - Met on the logic: code load, standby and wake relock with no search; ``stby`` during each search restarts
       calibration on wake; a 10 µs standby holds band and code (``logic``, model).
   * - R22
     - The quadrature budget had no share for the static error.
     - medium
     - Static error 0.5 % of the split; ``quad`` sets the line to T ± 2 ps.
     - ``quad`` (``quadrature``)
     - Built, row missed: ``quad`` sets d0→d4 to T ± 2 ps for each seed's own mismatch (two ``vctrl`` runs, interpolated) and reads 5.02 / 3.31 / 6.25 % of T at tt / ss / ff, seeds 1–10 (single-corner runs, schematic). The line stages' starved feet set most of it (81 % of a stage's variance, ``make quad-sens`` at tt). A second attempt, the stage at 16 times its fins and capacitors, read 1.756 % at tt at about 4.3 mW for the part (``quad``, schematic, not kept). Open, listed.
   * - R23
     - A SAR trial moves a ``ckr`` edge by 20–40 ps at 1.6 GHz and the window samplers declare loss.
     - high
     - The window after a code change is not judged.
     - ``logic`` and ``model``: DCC search at 1.6 GHz with no loss flagged
     - Met on the logic (DCC at 1.6 GHz, no loss flagged, ``logic``) and on the model at tt and ff (``model``, ``c16_loss`` = 0, first-cut receiver).
   * - R24
     - K_DL spans 106–5263 ps/V over the crossings, so g runs 0.02–1.0 against 0.04…0.35.
     - high
     - The control's gain tracks the stage, so g stays in budget at every corner and crossing.
     - ``dline`` prints g per band; crossings
     - Per band at vdd/2 g is 0.12–0.26 / 0.11–0.24 / 0.15–0.30 at tt / ss / ff and 0.11–0.28 at the crossings (``dline``, schematic); the steepest slope between the search thresholds reaches 0.389 at ff (whole sign-off run of 3d6993c), and the model's ff cold start ran at g = 0.41 in band 5. At the four crossings g at vdd/2 is 0.115–0.285, and the steepest slope reaches 0.36–0.37; with every wire load doubled 0.430 at ff (``make crossings``, ``make margins``, ``dline``, schematic). Open.
   * - S1
     - An input phase step reaches d0 and d4 alike, so a model with no pump passes a 20 % agreement row.
     - high
     - ``agree`` also compares a decay from a ``vctrl`` offset; ``step_err_pct`` is the worse.
     - ``loop`` (``model_agreement``)
     - Met inside ``loop``, which appends the phase step to its 3.2 GHz run after the judged cycles: 5.1 / 10.4 /
       6.2 % at tt / ss / ff (decay 5.1 / 6.5 / 6.2 %, phase step 4.8 / 10.4 / 3.7 %; whole sign-off run of
       af4a533, schematic against model; at ss the first pulse after the step runs 2.4 ps slower on transistors,
       note "Agreement inside the loop bench"). Before, as a bench of its own: ``agree`` printed the decay and the phase-step parts and judges the worse. Met at tt, ss and ff: 5.7 / 7.7 / 6.6 % (decay 5.2 / 6.9 / 6.6 %, phase step 5.7 / 7.7 / 6.2 %) after the model's fits were refitted to the transistors (``agree``, whole sign-off run of 3d6993c, schematic against model); the half loop capacitor fault (``cloop_half``) is caught by ``model_agreement`` at every corner, 52.6 / 43.4 / 96.6 % (signoff's faults check, same run).
   * - S2
     - A band change while a trim node rises gives ``ckf`` an extra edge and the divider miscounts.
     - high
     - ``ckf`` from the input inverter ahead of the trim stage; ``rx_on`` retimed in the gate.
     - ``rx`` (rows ``rx_glitch_ckf``, ``rx_glitch_gate``)
     - Traced and fixed: the first cut's ff runts came from the trim stage in band 7 leaving t2 high 38 ps, not from the gate; both trim nodes are now starved alike. 0 edges and 0 runts at tt and ss (``rx``, schematic); the same at ff. Met at tt, ss and ff.
   * - S3
     - The band search keeps a band with no room for drift, and drift then declares loss.
     - medium
     - Bands judged against search thresholds inside the window ends; ``low_margin``; a drift case.
     - ``logic``; ``model`` drift case
     - Met on the logic: cold starts keep bands locked between ``vs_lo`` and ``vs_hi``, and a 45 mV drift after lock holds (``logic``, model); the fitted model holds a drift of vdd/14 at tt and ff (``model``).
   * - S4
     - Standby during the DCC search holds a trial code and wake only relocks phase.
     - medium
     - ``cal_done`` is cleared by a search that starts; wake without it recalibrates with the outputs on.
     - ``logic``: ``stby`` during each search
     - Met on the logic: ``stby`` raised during the band search and during the DCC search; wake restarts calibration (``logic``, model).
   * - S5
     - A strike on a shared ``cg`` net reaches both chains of a regenerator.
     - high
     - A local 16-fin ``cg`` driver in each regenerator.
     - ``regen`` (row ``cg_strike_shift``); ``strike``
     - Met: the campaign strikes ``cgl`` and the driver's inner node through the real 16-fin ``cgbuf``; they
       move ``rclk`` by at most 0.23 / 0.92 / 0.17 ps at tt / ss / ff, with no bad pulse (``strike``,
       single-corner runs, schematic); ``cg_strike_shift`` 0.007 / 0.015 / 0.005 ps (``regen``, whole
       sign-off run of 3d6993c, schematic). Strikes while ``cg`` = 0 are not run.
   * - R25
     - One starved device sets every edge of the line: ``quad`` reads 5.02 / 3.31 / 6.25 % of T at tt / ss /
       ff, the first inverter's foot carrying 81 % of a stage's variance, and the line loses 3.2 GHz with every
       wire load doubled and at ss −40 °C, and 1.6 GHz at ff 125 °C 0.665 V.
     - high
     - Third cut of ``dl_stage``: full-drive inverters tuned by a ``vctrl``-driven load, binary bands as the
       range needs, nodes loaded alike.
     - ``quad``; ``dline`` at every corner, at the crossings and with ``wscale`` 2
     - Open, the line's third cut. ``quad`` 5.032 / 3.31 / 6.247 % (whole sign-off run of af4a533,
       schematic); two attempts in the quadrature note.
   * - R26
     - The window samplers' Δ is a device delay: 8.5 ps at ff, 28.5 ps at ss, 15.5 / 19.5 ps early / late at
       tt.
     - high
     - Δ a share of T from a line-matched delay, early and late matched, no trim capacitor.
     - ``samp`` with rows at every corner and crossing
     - Open, the line's third cut. The rows ``samp_flags``, ``samp_delta_early`` and ``samp_delta_late``
       miss as the finding says (``samp``, whole sign-off run of af4a533, schematic; pending).
   * - R27
     - The regenerators alone nearly fill the quadrature row: σ of each one's delay is 0.29–0.52 % of T
       against 0.3.
     - medium
     - Sharper taps from the new stage, then the clock-input devices upsized with the twin load.
     - ``quad``, stage and regenerator shares printed
     - Open, the line's third cut.
   * - R28
     - Loss of lock goes unseen while the DCC tracking dithers: each 16-``lclk`` window holding a code step was
       skipped, and after an input step from 1.6 to 3.2 GHz the line sat at two periods for 4000 ``lclk`` with
       ``locked`` = 1.
     - high
     - Only the window samplers' samples of the 5 ``lclk`` after a trim code change are masked, never h1/h3
       and never a whole window; a tracking code steps only after two agreeing decisions.
     - ``logic``: tracking with detector offsets 0 and 0.05 %, and an input step to two periods
     - Met on the logic: the line at two periods is seen as loss while tracking, and during the DCC search
       while the code changes every 7 ``lclk`` (``logic``, model, ``signoff sim`` of dc16718: 511 checks,
       0 failures). The same bench found 25 failures in 12 cases on the logic of e1605e2.
   * - R29
     - Tracking turns the detector's offset into a dead zone: with ±0.8 % offset, an input duty moved by +0.7 %
       after calibration moved no code.
     - high
     - The plain and the chopped crossing tracked as two codes, each decided at its own code in a short trial,
       their mean applied between trials (R39).
     - ``logic``: a +0.7 % duty step after 2000 ``lclk`` at ±0.8 % offset
     - Met on the logic: followed within 1024 ``lclk`` (771 at worst over 512 step times; ``logic``, model,
       dc16718). The outputs run at a crossing's code 7 ``lclk`` in 128, 4 codes (0.88 % of duty) off the
       applied code at a 0.8 % offset; the comparator offset trim that would avoid that excursion is not built.
   * - R30
     - LOAD then ``stby`` within 4 ``pclk`` left the logic in STBY with ``cg``, ``arm`` and ``rx_on`` high;
       ``load|stby`` then 0 threw the loaded codes away; a start written in standby was dropped.
     - medium
     - A load honours a standby request that changes during it; a start in standby is kept for the wake.
     - ``logic`` cases for each
     - Met on the logic: LOAD then ``stby`` after 0, 4 and 20 ``pclk``, ``load|stby`` then 0, a start in
       standby (pin and register), standby asked during the wake's drain and arm and during a tracking trial
       (``logic``, model). The fault ``seq_start_in_standby_dropped`` plants the start's slip back; the bench
       fails on it with 4 failed checks (signoff's faults check, whole sign-off run of ca9a7b6).
   * - R31
     - The random-jitter estimate leaves out the receiver's bias rails, runs the receiver at code 0 while the
       DCC search finds 51–54, gives 4 kicks a net in the receiver's lanes, and reads 0.797 ps against 0.8
       inside its own ±15 % spread.
     - high
     - Kick every node whose noise moves an edge, at the DCC code, 20 or more kicks a net, scatter subtracted
       in power, a transient cross-check of the two largest sources; design to 0.6 ps.
     - ``noise`` at ss
     - Open, the second cuts at the crossings. 0.797 ps (``noise``, whole sign-off run of af4a533, schematic
       estimate) is the present method's figure.
   * - R32
     - The receiver's trim gain spreads 2× at the crossings: step 0.743 % with 9 dead windows at ss −40 °C,
       0.609 % with 5 at ff with slow passives, range 11.5 % at ss with fast passives.
     - high
     - Trim legs of the flavour and current density of the devices they trim; a least opposing drive so ±63
       still swings.
     - ``rx`` at every crossing, as rows of the project's own
     - Open, the second cuts at the crossings (``crossing-rx-trim`` and ``crossing-rx-ff-hot`` in the
       pending list).
   * - R33
     - The model predicted the duty at one input duty only: its receiver fit was made at 40 % input, and the
       loop at 1.6 GHz with 60 % input read 3.39 / 2.76 / 3.74 % duty error (tt / ss / ff) from the model's
       code (whole sign-off run of af4a533, schematic).
     - high
     - The receiver fit at 40, 50 and 60 % input and at 1.6 and 3.2 GHz, in one transient a frequency at the
       band and ``vctrl`` where the fitted line locks, read at d0 (the receiver and the first stage), used at
       the input's own duty and the nearer frequency; row ``duty_loop_1g6``.
     - ``loop`` (row ``duty_loop_1g6``, 1.5 %)
     - Met on the second attempt: 1.132 / 0.476 / 1.284 % at tt / ss / ff (``loop``, whole sign-off run of
       fceefa2, schematic from the model's code; note "Loop at 1.6 GHz: the outputs' duty from the model's code").
       The first attempt, read at ``ckr``, missed at tt and ff (1.643 and 2.406 %): the first stage shifts
       the duty by about 1 %.
   * - R34
     - The PFD's reset and the pump's drive grow with wire load: reset pulse 20.4 → 27.7 ps and zero-charge
       offset 0.44 → 1.84 ps with doubled wires, since ``up`` drives a skewed inverter and ``dn`` its switch.
     - medium
     - ``up`` and ``dn`` buffered alike; a stronger reset restore, ≤ 15 ps with doubled wires.
     - ``pdcp`` at every corner, crossing and with ``wscale`` 2
     - Open, the second cuts at the crossings.
   * - R35
     - The logic bench could not fail on R28–R30: every DCC case used a 0.8 % offset, the samplers were the OR
       of eight reference cycles, and the reset test counted unknowns only.
     - high
     - Cases for R28–R30; one sampler decision a ``lclk``; the reset test checks reset values; a second logic
       fault at a mode change.
     - ``logic`` (rows ``logic_bench``, ``logic_reset``, ``logic_reset_wrong``); signoff's faults check
     - Met on the logic: one decision a ``lclk`` from the last reference cycle; ``reset_wrong`` checks every
       output in reset and over 24 ``lclk`` after each of two releases, 0 bits; 511 checks, 0 failures
       (``logic``, whole sign-off run of fceefa2). The faults check of that run caught both new faults:
       ``seq``'s state left out of the reset reads 62 wrong bits, a start in standby dropped fails 4 checks.
   * - R36
     - The sign-off costs nearly all of CI's time: 6,650 and 7,104 s of 7,200 s, and the model's fit ran 12
       times a run.
     - high
     - The agreement inside ``loop``; the receiver's and the detector's fit decks in one transient each; KLU
       with a Sparse fallback; ``rxdd`` and ``quad`` at larger step caps checked against 1 ps; ``quad``'s two
       points of a seed in one transient; the circuit fault on the short ``model`` bench.
     - the whole sign-off run; CI prints every bench run's wall and CPU seconds
     - Met: 3358 s in all, spec 2590 s and faults 767 s, against 4,500 s (whole sign-off run of
       af4a533). ``loop``, ``quad``, ``rxdd`` and ``noise`` still take over 12 minutes a corner there
       (``bench-times`` in the pending list). The whole sign-off run of fceefa2 took 2423 s, spec 1646 s
       and faults 777 s, on a machine on which unchanged benches took 15–50 % less CPU.
   * - R37
     - The divider, bias, detector and sampler benches carry no row, so the sign-off never runs them, and
       signoff refuses a passives case for a deck that never names the parameter.
     - medium
     - Rows for all four; the passives' cases through a copy of each deck in ``make crossings``.
     - the sign-off; ``make crossings``
     - Built: the four benches run in the sign-off. ``div``, ``bias`` and ``dd`` meet their rows at tt, ss and
       ff; the samplers' flags miss at ss and ff and their window misses 3 % of T at tt and ss (whole sign-off
       run of af4a533, schematic; pending). The passives' cases are tabled in the margins document; the line
       misses its duty shift with both spreads.
   * - R38
     - A two-inverter full-drive stage cannot meet both quadrature and power: its share needs about 60 fins a
       device, about 4.2 mW for the line.
     - high
     - Four inverters a stage at T/16; the sensitivity measured before sizing; the line and regenerators'
       upsizing within 2.5 mW, the stretch row given up if need be, said plainly.
     - ``quad-sens`` at tt, ss, ff of the candidate; ``quad``; ``loop`` power
     - Open, the line's third cut.
   * - R39
     - Tracking two bang-bang codes decided at their mean cannot track: the codes walk apart and the mean is
       dragged to one crossing.
     - high
     - Each crossing's code decided at its own code; one code applied, their mean; a step after two agreeing
       decisions in a row.
     - ``logic`` and ``model``: ±0.8 % offset held for 2000 ``lclk`` after ``cal_done``, then +0.7 %
     - Met on the logic: over 2000 ``lclk`` the applied code stays within one step, each crossing's code sits
       at its crossing (19 and 27 against 19.1 and 26.4), and ``dcc_sat`` never rises (``logic``, model,
       dc16718). The model's loop does not run that case.
   * - R40
     - The budget ignores what the plan adds: a loop capacitor fault reruns ``loop`` at three corners, and a
       phase step after settling adds to every ``loop`` run.
     - medium
     - Faults on short benches, counted in the run: the pump's dn mirror at twice its ratio on the model
       bench's pump-offset row; the phase step appended to the 3.2 GHz run only.
     - the faults check
     - Met: the whole run of ca9a7b6 took 2618 s (spec 1803, faults 815) against 5,400 s with the flow and
       standby; the faults check caught all six faults, the dn-mirror fault moving the pump's offset to
       −4.06 / −3.54 / −5.33 ps at tt / ss / ff against ±2 ps. The model's 10 µs standby costs about 12,500
       time points and 60 CPU-seconds a corner, its host clock as digital events and its step cap lifted
       while the line is empty.
   * - R41
     - One window cannot both qualify lock and tolerate disturbances: Δ = 3 % of T is 9.4 ps at 3.2 GHz, where
       an 8 ps one-cycle disturbance declares loss and stops the outputs.
     - high
     - A tight window for lock, a wide line-matched window for loss judged on two consecutive samples;
       ``low_margin`` in tracking.
     - ``samp`` at every corner and crossing; ``logic``: a one-cycle 10 ps disturbance keeps lock, a 30 ps
       offset prevents it
     - Open, the line's third cut (its samplers). The 30 ps offset case is in ``logic`` and passes.
   * - R42
     - The band plan ignores the line's drift after lock: a full-drive line moves at least 5.6 % of delay over
       the supply's ±5 %, and the drift margin covers 6 % at ±12 % a band.
     - high
     - The held drift stated (supply ±5 %, 50 °C); each band tunes ±12 % plus that drift; beyond it
       ``low_margin`` asks the host to recalibrate.
     - ``dline`` with a vdd step and a 50 °C step at tt, ss, ff; the model's drift case at that drift
     - Open, the line's third cut. The model's drift case holds a drift of vdd/14 (``model_drift``).
