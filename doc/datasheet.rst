hospitalechoshaper receive shaper
=================================

The hospitalechoshaper is the receive shaper of one channel of a wearable ultrasound patch chip, an analog hard macro on IHP SG13G2. It turns the current of a piezo element into a band-pass voltage centred on 5 MHz for the channel's ADC. A resistive-feedback TIA converts the current, a synthetic transformer of two VDTAs (the mcc) couples a primary and a secondary tank into a double-tuned band-pass, and an AC-coupled source follower drives the ADC input. A 5-bit current DAC scales the gmS stages of both VDTAs, so the trim code sets the centre frequency, and a tester procedure picks the code once at 1.2 V and 27 C.

::

              +-------+ 417  8.4p PORT1 +-----------------------+ PORT2  Cc  +--------+
   IN o---+---|  tia  |-/\/\-||---+---| mcc: VDTA1  VDTA2      |---+---||--+-| buffer |---o OUT
          |   | RF|CF |             |   | C1, C2, R (rail legs)  |   |       | +--------+
   5 pF  ===  +-------+   5.3k legs + === 3.6p                  |  === 11p
  element        REF                |   +-----------------------+   |  21.7k legs to 0.35 VDD
                                          ^ NB, PB      ^ STX, STD, PL, VPT
                                          +--- lines ---+
                                          |             |
         bias (constant-gm) --------------+             |
         vref (0.72 VDD)                        dac <---+--- CODE[4:0]

The mcc follows "Design of mutually coupled circuit employing voltage differencing transconductance amplifiers (VDTAs)" (section 2). Each VDTA has a degenerated gmF pair and a fixed-bias gmS pair whose drain currents pass through a steering quad, which sends a fraction of the drain currents to the X outputs. The DAC sets that fraction through a weak-inversion divider as (22 + code) / (216 - 5 code) at tt, so the centre frequency steps by about 2% at each corner's code. The bias lines reach the mcc through RC filters near 62 kHz (80 kOhm and 32 pF on NB and PB, 320 kOhm and 8 pF on the others), and the port reference VPT comes from a replica of the gmF device on the port, so that it rises where the threshold falls. The TIA's output sits at 0.5 VDD, shifted by a resistor from IN to VDD, and its output stage is class AB. The TIA drives the primary through 417 Ohm and 8.4 pF, and the secondary is tuned below the primary and damped about three times less, which places the trim tones' equal-level point near the centre of the band.

Pins
----

.. list-table:: Pins
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - IN
     - input
     - element current; the element (a current source with 5 pF) sits between IN and VSS, DC at REF (0.72 VDD)
   * - OUT
     - output
     - band-pass voltage, DC 0.5 VDD, 200 mVpp full scale into 2 pF
   * - CODE4 to CODE0
     - input
     - static trim code, CMOS levels, binary, CODE4 is the MSB
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, 0 to 85 C

Integration
-----------

Pins and code inputs
~~~~~~~~~~~~~~~~~~~~

IN is the virtual ground of the TIA. The element sees a few hundred Ohm there, with an inductive part in the band, where the opamp's loop gain falls. OUT is the source of an NMOS follower at 0.5 VDD. A load above 2 pF lowers the follower's output pole, which narrows the band and lowers the centre at the code trimmed with 2 pF, so the part should be trimmed with the load it will drive. The replica loop holds OUT at 0.5 VDD, so below the band OUT follows half of the supply's ripple (about 6 dB of rejection at 100 kHz). VDD also reaches both tanks through their damping legs, so ripple in the band appears at OUT with gain, and the supply must be clean near 5 MHz. CODE4 to CODE0 drive the gates of the code inverters alone.

The tables below come from the benches pins and code_inputs of benches/interface.toml, a configuration of its own that gates nothing, with the mcc from its extracted layout. `make interface` runs every bench of that configuration at tt, slow and fast (thd_level at tt alone) and writes the tables of this section.

.. include:: interface_pins.rst

Supply current by block and the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply current splits by block as in the table below, at each corner's supply and temperature and the code that the trim procedure picks for its process. The bench supply_blocks of benches/interface.toml runs the supply deck (a 5 us ramp, the current averaged from 48 to 50 us) once as it is and once on a generated copy of the shaper in which every instance on VDD takes it through a 0 V source of its own block. The tia and the mcc are split inside their own copies. The coupling legs are the rppd legs from VDD to CPL in the extracted mcc, and the mcc row holds every other element of the core on VDD, its extracted capacitance included. xrpd and xrsd return the legs' current to VSS, so the two leg rows are the currents of xrpu and xrsu. The bench fails when an instance on VDD is in no block, and when the blocks differ from the supply deck's idd_ma by more than 1%.

.. include:: interface_supply.rst

The drawn core mcc is one top cell. Its size and pin labels are given below from the lower left corner of the top cell's bounding box. Every label is a Metal2 pin on its lane of the routing channel in the middle of the cell, so no pin lies on the cell boundary, and the table gives the nearest edge and the distance to it. The top level must reach each pin inside the cell. ``make layout-png`` writes the table and the picture in Figures, which shows the pin names and a 100 um scale bar.

.. include:: interface_layout.rst

The follower (spice/buffer.sp) is not drawn yet and is simulated from its schematic. Its NMOS devices stand in three isolated p-wells whose bodies are not on VSS: the follower xmf on OUT, the replica xmr on the replica node, and the error amplifier's pair and cascodes (xm1, xm2, xmc1, xmc2) on their tail node. In SG13G2 an isolated p-well is a PWell over nBuLay inside an unbroken ring of NWell and nBuLay ("SG13G2 Layout Rules", Rev. 0.4, section 6.5, nmosi and nmosiHV). The ring must be tied to VDD, the highest potential of the macro, so that the well and the buried layer stay reverse-biased. The rules that the drawing and its neighbours must meet are listed below (section 6.5 and section 5.3, nBuLay). The kit recommends one well contact per 50 um2, with 3 kOhm per square for the drop in the well (section 6.5, note 4), and LU.b (section 7.2.2, every N+ Activ within 20 um of a PWell tie) applies inside each well, although the kit's deck checks latch-up rules only when they are switched on. The kit's KLayout PCells have no ptapsb for the well tie, which that note names, and offer isolbox instead (section 6.6). The junctions of the wells to the buried layer load OUT, the replica node and the tail node, and no simulation includes them, because the kit's MOS model has no well terminal. Sections 5.3, 6.5, 6.6 and 7.2 of the layout rules were read, with the rule tables of the kit's KLayout DRC deck, which give the same values. The process specification and the device documentation were not read, and no isolated well has been drawn or checked by DRC.

.. list-table:: Rules for the follower's isolated p-wells
   :header-rows: 1
   :widths: 14 66 20

   * - Rule
     - Requirement
     - Value (um)
   * - nmosi.b
     - nBuLay enclosure of the isolated well's Activ
     - 1.24
   * - nmosi.c
     - NWell space to the isolated well's Activ
     - 0.39
   * - nmosi.d
     - width of the unbroken NWell and nBuLay ring
     - 0.62
   * - NBL.c
     - PWell width between nBuLay regions on different nets
     - 3.20
   * - NBL.d
     - PWell width between nBuLay and NWell on different nets
     - 2.20
   * - NBL.e
     - nBuLay space to unrelated N+ Activ
     - 1.00
   * - NBL.f
     - nBuLay space to unrelated P+ Activ
     - 0.50

Settling and level
~~~~~~~~~~~~~~~~~~

The code-step and power-up benches drive IN with a 5 MHz tone and take the amplitude of OUT in every 200 ns period, fitted together with an offset, a slope and the harmonics. The settling time is the end of the last period whose amplitude lies more than 1% from the final amplitude, the mean of the last five periods. A run counts only when those five periods differ from the five before them by 0.02% or less and the last ten periods lie within 1%, and a run that misses is repeated once at twice its length. In the code-step bench all code pins step together 1 us into the run, with 1 ns edges at the pins, from 0 to 31 and in a second run from 31 to 0, and the tone gives about 100 mVpp at the louder of the two codes. The power-up bench applies the supply ramp of the function bench (0 to VDD in 5 us, the code pins following it) with the tone present from the start, at the corner's trimmed code and a tone of about 100 mVpp there. After a code change the tester must wait at least the larger code-step time of its corner before it reads OUT, and after power-up at least the power-up time. The gate lines reach the mcc through filters near 62 kHz, so both times are counted in microseconds.

THD against the level at OUT is taken at tt and the trimmed code. Full scale is reached the way the thd bench reaches it: the drive is levelled on coarse transients from the small-signal gain, and the thd deck then runs once at that drive. Every other level takes its drive from the curve 2 g d (1 + a d^2) through the small-signal transimpedance g and the full-scale point, and the thd deck runs once at it. A level missed by more than 0.3% is run once more at the drive scaled by the miss, every level must land within 1% of its target, and the table gives the level reached. `make interface-quick` reruns the other benches and keeps the THD table as it stands, with its own line naming the run that made it.

.. include:: interface_transients.rst

Electrical characteristics
--------------------------

Every figure below is simulated. The transistor rows simulate the drawn core mcc from its extracted layout (capacitance only) and every other cell from its schematic with junction areas and estimated wire loads. Only stability and stability_element come from schematics alone, because their bench holds the TIA and the follower without the mcc, the model rows (model_fc, coupling_symmetry and trim_yield) come from the model with block runs of the extracted core, and cap_ratio and pole_ratio come from the model bench's port deck, which drives the extracted mcc's inner nodes with the other nodes held. Rows that the design does not meet are marked unmet and stay on the project's list of open items with their best figures.

.. include:: characteristics.rst

Model against the transistors
-----------------------------

The Python model (shaper/model.py) solves the non-ideal port equations of the VDTA paper (section 3, eq. 16 and eqs. 25 to 36) for the whole shaper: each VDTA's transconductances with their tracking gains, the admittances of its ports, C1, C2 and the coupling resistor, the TIA as a two-pole transimpedance with its output impedance, the drive into the primary, the tanks and their damping legs, the follower and the bias lines NB and PB. Its parameters come from block runs of the extracted mcc, the TIA, the follower and the passives at the same corner and code, with every port held at the shaper's own DC level. The model bench prints the model's centre frequency against the transistors' (model_fc, 2% or less) and the model's noise beside the transistors' .noise figure.

.. include:: model_table.rst

The gmF stages drive ZP from P and from N with gains that differ by about 1%, and the lines NB and PB are no AC ground at 5 MHz (8 pF is 4 kOhm there). The model keeps both. On the parameter set of a model bench run at tt (code 11, on the netlists of the sign-off run of 2026-12-24 15:21 UTC), holding NB and PB at AC ground puts the model's centre 3.7% low, and giving both inputs of each gmF stage the mean of their two gains puts it 0.86% low (1.46% low with the P input's gain for both). The model's review had found 3.6% and 1.1% at tt on an earlier design, with 20 pF tanks driven through Rp. The design of the model and its limits are in the design review.

Code-to-frequency table
-----------------------

.. include:: code_table.rst

Tester procedure
----------------

The trim code is set once per part at 1.2 V and 27 C.

1. Apply the code on CODE4 to CODE0 and wait at least 40 us before any reading, here and after every later code change. The amplitude at OUT settles to 1% within 27.0 us of a step from code 0 to 31 or back at every corner (Integration, Settling and level), and the rest is margin.
2. Apply two sine tones of equal input current to IN, one at 4.167 MHz and one at 6.0 MHz, one after the other or together, each small enough that OUT stays well inside its 200 mVpp full scale. The relative level error between the two tones, from the sources to the readout of OUT, must be 0.05 dB or less.
3. Read the amplitude of OUT at each tone and form the difference D = 20 log10(A(4.167 MHz) / A(6.0 MHz)) in dB. A higher code raises the centre and lowers D. D is zero at the equal-level point, which lies within about 1.7% of 5.0 MHz (first row of the trim error budget), so D is positive while the centre lies below that point and negative above it.
4. Read D at code 0 and at code 31. If D is exactly zero at code 0, program code 0, and otherwise if it is exactly zero at code 31, program code 31. If D has the same sign at both ends, the part is out of the trim range: stop and report the end with the smaller magnitude of D (code 31 when both are equal), which is code 0 when D is still negative at code 0 and code 31 when it is still positive at code 31. Such a part is rejected.
5. Bisect: keep the two codes low and high whose differences have opposite signs, starting from 0 and 31, and read D at the middle code (low + high) / 2 rounded down. If D is exactly zero there, program that code. Otherwise the middle code replaces low when its D has the sign of D at low, and replaces high when it does not. Stop when high is low + 1.
6. Of the two neighbours, program the code with the smaller magnitude of D, and the lower code (low) when both magnitudes are equal (neighbour rule). D is compared as read, without rounding.

A reading that is not a positive, finite amplitude stops the procedure with an error. The search reads 7 codes at most, so with the wait it takes about 7 times 40 us plus the tester's own reading time. shaper/trim.py implements it and reads a tester log of code, A(4.167 MHz) and A(6.0 MHz). The codes to expect are 16 at tt, 28 at slow and 2 at fast (the transistors' corners, code table above), and the model parts of the yield run spread over the codes in the yield table below.

Noise
-----

.. include:: noise_table.rst

Supply current
--------------

.. include:: supply_table.rst

Trim error budget
-----------------

The trimmed centre frequency departs from 5.0 MHz for three reasons. The figures are from the sign-off run of 2026-12-25 04:13 UTC in `bash .ci/run` on a clean clone of commit 3965c21, the run of the tables above (transistors, the trim and codes benches).

.. list-table:: Trim error budget at the trim point, 1.2 V and 27 C
   :header-rows: 1
   :widths: 58 14 14 14

   * - Cause
     - tt
     - slow
     - fast
   * - equal-level point against 5.0 MHz (centre interpolated between the two codes next to the sign change)
     - -0.39%
     - +1.72%
     - -1.05%
   * - half the step next to the trimmed code (trim_step / 2)
     - 0.82%
     - 1.18%
     - 0.97%
   * - tester error of 0.05 dB, through the slope of D between the two codes next to the sign change
     - 0.28%
     - 0.33%
     - 0.27%
   * - result: fc_trim against 5.0 MHz
     - -0.45%
     - +1.80%
     - -1.54%

The primary is driven through a capacitor and the secondary is tuned below it and damped about three times less, which brings the response close to geometric symmetry, but the equal-level point still lies 1.7% above 5.0 MHz at slow and 1.1% below at fast, against the 0.2% that the trim budget allows it. With half a step of about 1% next to each code, fc_trim holds at slow and fast with less than 0.5% to spare. The drift with supply and temperature after the trim is the fc_pvt row. The yield run below draws the process spread, the mismatch and the tester error together.

Trim yield
----------

The yield bench draws model parts and trims each with the procedure above. Each part takes the MOS spread between the slow and fast block runs (the kit's ss and ff sections at 3 sigma), a global spread of R and of C of 10% at 3 sigma (the kit's wcs sections), the mismatch of gmS1, gmS2, C1 and C2 from 20 mismatch samples of the mcc, and a level error of 0.05 dB at 3 sigma in each reading. All block runs are at 1.2 V and 27 C. The stretch row trim_yield asks for 99% of the parts within 2% of 5.0 MHz.

.. include:: yield.rst

Figures
-------

.. include:: figures.rst

.. figure:: mcc-layout.png

   The drawn core mcc with its pin names and a 100 um scale bar, rendered by make layout-png from the GDS of layout/mcc.py, the same drawing as the size and pin table in Integration.
