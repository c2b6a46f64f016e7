Design review
=============

The plan was reviewed by hand analysis before any circuit was drawn, and every finding below was worked into it. A second reading of the plan and the specification added the last three lines. No limit was eased. Where the built circuit departs from the plan (the secondary's damping, the port reference VPT, the coupling resistor), the change is given in notes/design-failures.md and has not had a review of its own yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The C nodes swing V_port / (w0 tau). With w0 tau near 0.5 the X2 node swung about 275 mV at tt and more at slow, leaving the X+2 load and the gmF2 tail without headroom.
     - high
     - tau = 1/w0 at the typical code: C1 10 pF, gmS1 0.314 mS, C2 4 pF, gmS2 0.126 mS, with gmF1 1.45 mS and gmF2 0.44 mS.
     - headroom row at the slow corner's own code (least Vds - Vdsat over a full-scale transient), thd row
   * - 2
     - VDTA2's tails had to carry their peak signal current at about 95% modulation, so THD was several percent.
     - high
     - Every tail carries at least 2.5 times its side's peak signal current. VDTA1 runs 500 uA in its gmF tails and 500 uA in its gmS tails, VDTA2 200 uA and 160 uA.
     - thd row at every corner
   * - 3
     - With the DAC setting the gmS tail current, f0 went as I^0.3, so code 31 could not reach the slow corner and the steps at fast were 2.6 to 4%.
     - high
     - The gmS pairs run at a fixed bias and a steering quad passes the fraction I_DAC / I_REF to the X outputs, so gmS is proportional to I_DAC.
     - fc_trim at the three corners, trim_span, the codes bench
   * - 4
     - A target outside the DAC's range ended the search at code 0 or 31 with no error.
     - medium
     - The search stops with an error naming the end it reached when the difference has one sign at both ends.
     - tests/test_trim.py (maps that never cross, at each end); the trim bench then gives no value, so fc_trim fails
   * - 5
     - The 7.5 MHz tilt pole left the trimmed centre 0.5 to 1.4% low across the corners.
     - medium
     - Centre the tilt on the slow and fast offsets. In the built circuit the RF CF pole moves the trim point by under 0.3% and the coupling resistor sets it instead (notes/design-failures.md).
     - fc_trim at slow and fast
   * - 6
     - At slow the TIA swings 424 mVpp for full scale and its output PMOS has about 90 mV left at the peak.
     - medium
     - The output device is sized for a low Vdsat at the slow corner's peak current.
     - thd row at slow; the TIA's least Vsd is reported by its block bench
   * - 7
     - The filter noise budget omitted the gmS loads and the steering devices, which alone reach about 3.6 pA/rtHz input-referred.
     - high
     - RF raised from 20 to 80 kOhm with CF cut in proportion, so the filter refers to the input through 12 dB more gain, and the gate lines NB, PB, PL, STX, STD and VPT filtered at about 62 kHz before the mcc. The built circuit measures 2.93 pA/rtHz at tt and 2.38 at slow. The fast corner is out of trim range and reads 3.77 at code 0, VDTA2 alone 3.32, so the case is open.
     - noise row; the table by block from make noise-table; listed on signoff/pending
   * - 8
     - At 1.08 V, ss, 0 C an NMOS follower needs its gate above VDD to hold OUT at 0.5 VDD, and no AC figure would show OUT settling low.
     - high
     - Follower and replica with body tied to source (isolated p-well) near weak inversion, and a replica loop with cascodes. The function bench prints OUT's DC level.
     - out_dc row of signoff/shaper.toml (0.5 VDD within 50 mV at every corner)
   * - 9
     - The trim budget has no term for the tester's relative level error between the two tones; 0.1 dB moves the trimmed centre by about 0.6%.
     - medium
     - The procedure must state equal input currents at both tones and a calibrated relative level error, readout included, of 0.05 dB or less, and the trim budget and Monte Carlo must carry it. Not built yet: the datasheet and the model are still to come.
     - listed on signoff/pending (datasheet, yield)

Checked in the same review and found to close: transimpedance, supply current, the coupling-node pole, the bandwidth over the corners in the ideal model and the CPU time of a sign-off run.
