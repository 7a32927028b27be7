catch-step datasheet
====================

Description
-----------

catch-step is a divider-less all-digital fractional-N PLL for 450 to 900 MHz that clocks one tile of an
accelerator and hops between voltage-frequency points in microseconds. It runs from a 50 MHz reference on
IHP SG13G2 at 1.2 V ±5 % from −40 to 125 °C. A three-stage current-starved ring DCO is tuned by a 16-cell
coarse bank, a 6-bit medium bank and a 7-bit fine bank. The coarse step is trimmed equal to the reference,
so the integer part of the frequency command word (FCW) presets the coarse word directly. A time-to-digital
converter (TDC) of 80 stages and an 8-bit variable-phase accumulator (VPA) measure CKV's phase against the
reference, and on-die logic clocked by FREF calibrates the DCO, presets the words and walks COARSE, MEDIUM and
FINE with three filter gears.

.. code-block:: text

               reg bus --> catch_step_ctrl (FREF domain): RPA, PD and TDC decode, calibration,
                           sequencer, lock controller, type-II filter, normaliser, registers
           vpa_q, vpa_sel, tdc_q ^                  | bias_en, bias_bypass, trim, tilt, coarse, medium, fine
   FREF --+--> retimer --> CKR --> VPA sample       v
          +--> TDC flop bank <-- TDC chain <-- gate    bias, filter, trim legs --> unit line --> cells
          +--> delay line --> FREF_D                   sinking from the ring's starving node --> ring DCO --> CKV
                      VPA counter <---------------------------------------------------+
                      output buffer --> CKOUT --> tile clock tree                      |

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDDA, VDDD, VSS
     - supply
     - analog and digital supplies, 1.2 V ±5 %, with on-die decoupling
   * - FREF
     - input
     - 50 MHz reference, CMOS levels
   * - CKOUT
     - output
     - tile clock, 450 to 900 MHz, CMOS levels, drives the tile clock-tree stub
   * - rst_n
     - input
     - asynchronous reset of the logic, active low, released on the rising FREF edge
   * - reg_we, reg_addr[5:0], reg_wdata[31:0], reg_rdata[31:0]
     - input, output
     - register bus, synchronous to FREF
   * - status[9:0]
     - output
     - mode, gear, locked, range_fail, lock_fail, tdc_no_edge, busy, cal_fail

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
   * - supply (V)
     - 1.14
     - 1.20
     - 1.26
   * - junction temperature (°C) [#tj]_
     - −40
     - 25
     - 125
   * - reference frequency (MHz)
     -
     - 50
     -
   * - FCW
     - 9.0
     -
     - 18.0

.. [#tj] The range of 450 to 900 MHz holds for a die calibrated at its operating temperature (`Start-up,
   calibration and hops`_).

Registers
---------

The register map, formats and status bits are given in ``doc/registers.md``. The registers used in normal
operation are CTRL (0x00), FCW (0x01), STATUS (0x10) and WORDS (0x11). Calibration writes TRIM, TILT, P_REF,
DUTY, CFW, C_MID, the three STEP registers and MEDIUM_RATIO, which can also be written by hand with CTRL's manual preset.

Start-up, calibration and hops
------------------------------

Setting CTRL bit 5 hands start-up to the sequencer. It raises ``bias_en`` and waits 1024 reference cycles (20.5 µs), then
calibrates. Through both, ``bias_bypass`` closes the switch across the resistor of the filter on the bias
cell's trim-leg gate line, so that line follows the bias and each trim step at once, and it opens when
calibration ends. The trim of the unit current is searched at c_lo (code 3) and the tilt of the upper cells at
c_hi (code 10), each by counting CKV edges over 256 reference cycles, so that one coarse step equals the
reference. The steps at c_lo, c_mid and c_hi are measured for the normaliser, with the tilt factor divided out
above c_mid. P_REF comes from the sum of high and low times in TDC stages, DUTY from their ratio, and CFW from
the count at c_mid. Two last passes at c_mid count medium 16 against 48 and fine 0 against 127, and their ratio,
rounded to whole fine codes, is the MEDIUM_RATIO that the normaliser moves into the fine word with each medium code
it transfers. Calibration raises cal_fail when a trim ends on a rail more than 2 % off, when that ratio leaves 8 to
63, or when the presets for FCW 9.0 and 18.0 leave the coarse codes.

Even with the bypass closed, each trim or tilt step leaves a small tail on the gate line. Every calibration
pass therefore waits 320 reference cycles (6.4 µs) after setting its words, and then counts the code c and
c + 1 in eight slots of 64 cycles in the order c, c + 1, c + 1, c, c, c + 1, c + 1, c, with 8 uncounted cycles
after each switch of the coarse word. A tail common to both codes cancels in the step to first order. The bias
bench reads the tail on transistors after the search's trim steps (schematic, ``doc/bias_settling.rst``): 320
cycles leave at most 0.37 of a count at c_hi in one plain window at every corner and crossing, against the half
count allowed, and the interleaved slots cancel most of that.

.. list-table:: Start-up time, logic bench around the fitted models (model)
   :header-rows: 1

   * - phase
     - tt
     - ss
     - ff
   * - bias settling (reference cycles)
     - 1,024
     - 1,024
     - 1,024
   * - calibration, 15 passes (reference cycles / µs)
     - 13,637 / 272.7
     - 13,637 / 272.7
     - 13,637 / 272.7
   * - start-up bit to acquisition (reference cycles / µs)
     - 14,738 / 294.8
     - 14,738 / 294.8
     - 14,738 / 294.8

The times come from the cold starts at FCW 9.0 of one run of the logic testbench (``tb/tb_catch_step.sv``),
which runs the tt, ss and ff fits in turn. Calibration has a fixed length, so they are equal. A 16th pass,
taken when the middle pass sees too few high and low times, adds 865 cycles.

Calibration holds the range, the coarse step and the loop gain only at the junction temperature at which it
ran, and nothing tracks temperature afterwards. A die calibrated at −40 °C no longer reaches 450 MHz at
125 °C, and one calibrated at 125 °C no longer reaches 900 MHz at −40 °C. The host repeats start-up (CTRL bit
5 cleared and set again) after the junction temperature has moved, and the clock is not locked for the
start-up time given above.

The sequencer then presets the coarse word from FCW and CFW, with medium and fine from the fractional part,
and starts acquisition. COARSE and MEDIUM settle on the frequency error with threshold-and-hold counts, and
FINE realigns the reference phase and tracks the phase error through three gears of the type-II filter,
rescaling the integrator at each shift. Locked is set when FINE reaches its last gear with the phase error
under 0.1 UI for the gear hold count. A loss of lock returns to COARSE with a fresh preset, and four fall
backs raise lock_fail. An FCW write outside 9.0 to 18.0 is refused and raises range_fail.

Every accepted FCW write is a hop. In the cycle after the write the logic's multiplier forms 1/P for the new
word and the gain at its preset code is interpolated between the calibrated gains. The controller then
presets the new words and runs acquisition again, so a hop takes the same path as the end of start-up.

The logic runs on the falling FREF edge through one inversion at the root of its clock. The fine word follows
the registered phase error through one multiplier (the normaliser gain times the phase or frequency error),
and each gear scales that product by α and ρ, sums of at most two powers of two, with an adder. One serial
unit, a bit a cycle, forms what changes only at a write or a calibration step (1/P_ref, 1/P, the gains and
calibration's products). Every register that the bus, calibration or the serial unit writes, and calibration
as a whole, runs behind a clock gate.

Results
-------

Figures by corner (tt 1.20 V 25 °C, ss 1.14 V 125 °C, ff 1.26 V −40 °C), with the bench that made them and
their source, from the clean-clone CI run of commit 24d701c (the ring and coarse DAC rows from the same run
of ``signoff/dco_core.toml``), which gave the same figures as the run of 573056e but for the coarse DAC's
settling at ss (6 ns where the bench's old averages read 4 ns, ``doc/crossings.rst``). "Extracted core" means the drawn
ring and coarse DAC from their extracted layouts (capacitance only) with every other block as its schematic.
The README's results table lists the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
     - source
   * - lowest frequency, code 0 (MHz)
     - 329.6
     - 335.6
     - 316.0
     - ≤ 450
     - dco bench, extracted core
   * - highest frequency, code 16 (MHz)
     - 1127.3
     - 1132.6
     - 1108.8
     - ≥ 900
     - dco bench, extracted core
   * - coarse step, nominal (MHz)
     - 49.5–49.9
     - 49.2–50.0
     - 49.1–49.7
     - 44 to 56
     - dco bench, extracted core
   * - coarse step, 8 mismatch seeds (MHz)
     - 48.3–51.3
     - 48.4–50.8
     - 48.1–52.2
     - 44 to 56
     - dco bench, extracted core
   * - phase cost of a fine / medium carry, worst at 450 and 900 MHz (UI)
     - 0.0016 / 0.0026
     - 0.0020 / 0.0040
     - 0.0020 / 0.0012
     - ≤ 0.005 (project row)
     - dco bench, extracted core
   * - unstarved ring (MHz)
     - 6850
     - 4753
     - 9581
     - ≥ 2700
     - ring bench, extracted
   * - coarse DAC settling (ns)
     - 4
     - 6
     - 4
     - ≤ 80
     - coarse_dac bench, extracted
   * - TDC span (ps)
     - 1891
     - 2663
     - 1428
     - ≥ 1111
     - tdc bench, schematic
   * - count slips
     - 0
     - 0
     - 0
     - 0
     - phase bench, schematic
   * - fine-gear bandwidth, 450 / 900 MHz (MHz)
     - 1.05 / 1.04
     - 0.99 / 0.99
     - 1.12 / 1.13
     - 0.75 to 1.25
     - model bench, fitted to the extracted core
   * - fine-gear peaking, 450 / 900 MHz (dB)
     - 1.22 / 1.22
     - 1.25 / 1.26
     - 1.17 / 1.17
     - ≤ 2
     - model bench, fitted to the extracted core
   * - integrated jitter, 900 MHz, estimate (ps)
     - 11.0
     - 11.0
     - 10.9
     - ≤ 15 at tt
     - model bench, noise budget on the extracted core
   * - calibration wait: residue at 320 cycles after the worst trim step (count at c_hi)
     - 0.035
     - 0.063
     - 0.036
     - ≤ 0.5 (project row)
     - bias bench, schematic
   * - unit current's shift when the filter's bypass opens, trim 63 (%)
     - −0.30
     - −0.18
     - −0.41
     - within ±0.5 (project row)
     - bias bench, schematic
   * - time constant of that shift (µs)
     - 40.8
     - 50.4
     - 32.8
     - ≥ 30 (project row)
     - bias bench, schematic
   * - largest phase error acquiring 900 MHz under a −0.5 %, 30 µs drift (UI)
     - 0.043
     - 0.061
     - 0.049
     - ≤ 0.1, no cycle out of FINE (project rows)
     - model bench, logic around the fitted DCO
   * - CKOUT duty at the stub end, 450 / 900 MHz (%)
     - 49.9 / 49.8
     - 49.8 / 49.6
     - 50.0 / 50.0
     - 45 to 55 (project rows)
     - outbuf bench, schematic
   * - slower 20 % to 80 % edge at the stub end, 900 MHz (ps)
     - 84.4
     - 102.4
     - 72.3
     - ≤ 111 (project row)
     - outbuf bench, schematic

The closed-loop figures on transistors (lock, reference spur, power) are given in the README's results table,
with the run that made each, and the loop bench is described in ``doc/failure_loop_corners.rst``. The jitter
estimate meets its row at tt. The DCO's control chain has no control mirror: the bank cells sink from the
ring's starving node on one quiet unit line, whose trim legs sit behind the one filtered node of the bias cell
(``doc/failure_jitter.rst``). The largest shares left are the trim legs' and the unit diode's flicker noise
(``doc/phase_noise.png``).

Hop table
---------

Settling time to within 300 kHz of the new frequency, from the FCW write, through the logic around the
DCO model fitted at each corner (model bench, ``tb/tb_hop.sv``). Each pair starts locked at the lower word,
hops up and then back.

.. list-table::
   :header-rows: 1

   * - hop
     - tt (µs)
     - ss (µs)
     - ff (µs)
   * - FCW 9 to 18 (450 to 900 MHz)
     - 0.64
     - 0.86
     - 0.46
   * - FCW 18 to 9 (900 to 450 MHz)
     - 0.68
     - 1.06
     - 0.70
   * - FCW 18 to 9.37
     - 0.44
     - 0.68
     - 0.92
   * - FCW 9.37 to 18
     - 0.82
     - 0.98
     - 0.46
   * - FCW 13 to 13.37
     - 0.94
     - 1.02
     - 0.94
   * - FCW 13.37 to 13
     - 0.46
     - 0.94
     - 0.62

Every hop comes from the model bench of the clean-clone CI run of commit 573056e, on the oscillator fitted to
the extracted core at each corner (``model.hop_up_us``, ``model.hop_down_us``, ``model.hop_18_to_9p37_us`` and
the like), and every hop settled. The logic testbench (``tb/tb_catch_step.sv``) also hops 18 to 9, 9 to 18 and
18 to 9.37 around the fitted models in the committed fits, and every hop settles within 300 kHz in 0.22 to 0.72
µs.

Plots
-----

.. image:: tuning_curves.png

Coarse tuning after trim at each corner, medium and fine at mid-scale (dco bench, CI run of commit 0640ba6, whose figures the CI run of ad10ed0 repeated, extracted core,
drawn by ``model/plot_tuning.py``).

.. image:: lock_transient.png

Lock at FCW 18 and tt: the settling run from a 0.25 UI phase error on the behavioural DCO, the transistor run
started in lock and its twin stepped by one medium code (loop bench, ``signoff sim`` of commit 4522490,
extracted core, drawn by ``model/plot_lock.py``).

.. image:: phase_noise.png

Phase noise by source at 900 MHz and tt, an estimate (the model bench's noise estimate at tt on the extracted core
in the CI run of commit ad10ed0, codes 11, 40 and 74).

.. image:: layout_dco_ring.png

.. image:: layout_dco_coarse_dac.png

Area
----

The drawn blocks take the bounding box of their layouts. Every other block is an estimate from its devices
in ``spice/``, made by ``model/area.py``. Each device's footprint follows the kit's layout rules as its
KLayout DRC deck reads them (``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json``):

- MOS: the fingers at the contacted pitch (Cnt.a, Cnt.f, Cnt.c) with the end caps (Gat.c), half the
  activ and poly spaces (Act.b, Gat.b) for nmos, and the well's enclosure (NW.c) and half its space to N+
  activ (NW.d) for pmos;
- rppd: the body with a contact head at each end (Rppd.c, Cnt.a, Cnt.d) inside its pSD enclosure (Rppd.b);
- cap_cmim: the plate with its Metal5 enclosure (MIM.c), a plate over the largest of one device (MIM.g,
  5625 µm²) split into equal parts.

The footprints are divided by a fill factor. MOS and rppd take 0.15, the lower of the drawn blocks' own
shares (0.35 for the ring and 0.15 for the coarse DAC, ``model/area.py --calibrate``). MIM takes 0.9,
because its parts tile at their margins. MIM is counted beside the devices, although it can be placed over
them, so the estimates err large. Wire-load estimates and nets between the blocks take no area here.

.. list-table::
   :header-rows: 1

   * - block
     - area (µm²)
     - source
   * - ``dco_ring``
     - 1,753
     - layout
   * - ``dco_coarse_dac``
     - 7,293
     - layout
   * - ``bias`` (its 40 pF filter capacitor alone 30,600)
     - 61,300
     - estimate from devices, fill 0.15 and 0.9
   * - ``dco_medium_dac``
     - 14,200
     - estimate from devices, fill 0.15 and 0.9
   * - ``dco_fine_dac``
     - 27,300
     - estimate from devices, fill 0.15
   * - ``tdc``
     - 16,300
     - estimate from devices, fill 0.15 and 0.9
   * - ``retimer``
     - 800
     - estimate from devices, fill 0.15
   * - ``vpa``
     - 4,900
     - estimate from devices, fill 0.15
   * - ``outbuf`` (its 18.75 pF of decoupling alone 14,600)
     - 15,200
     - estimate from devices, fill 0.15 and 0.9
   * - decoupling of VDDA and VDDD in ``catch_step_analog``, 45 pF
     - 35,400
     - estimate from devices, fill 0.15 and 0.9
   * - analog blocks
     - 184,400
     -
   * - ``catch_step_ctrl``, 15,494 instances
     - 186,226 of cells
     - stock OpenROAD flow, routed, clean-clone CI run of commit ad10ed0 (``doc/flow.rst``)
   * - IP
     - 370,700
     - analog blocks and the logic's cells

The logic's routed core is set for 30 % utilisation (32 % after repair), so as routed it spans about
580,000 µm², and the IP about 0.77 mm². The bias filter's capacitor (163.2 µm square) is over MIM.g and must
be drawn as at least five plates. The IP's MIM comes to about 70,000 µm², which is 40 % of the kit's
recommended 174,800 µm² for a whole chip (MIM.gR).

On the routed layout, with the flow's extracted parasitics and a 5 % derate, the logic's setup slack is
0.451 ns at the slow corner and 1.299 ns at the fast corner, and its hold slack 0.554 ns and 0.158 ns. Detailed
routing left no routing or antenna violation. The logic takes 2.48 mW at tt and 50 MHz, an estimate from a
simulation of the routed netlist over a lock and two hops, so the IP takes about 5.5 mW with the loop's power
(``total_power_mw`` 5.54 mW in that run).
