Design review
=============

The plan was reviewed against the specification before design work began, by working concrete cases through it. Each finding below holds a failing case that was shown, the fix taken into the plan, and the test or run that covers it. A second reading of the plan (cases R2-1 to R2-4) added cases on start-up, register writes, relock and the phase detector. The status column says whether that test exists in this repository now.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR-1
     - The crossover was sized at 2.1 MHz, which puts the closed-loop -3 dB point at 2.7 to 4.9 MHz over the gain spread.
     - high
     - Bandwidth is the -3 dB point of the sampled model's jitter transfer. Kvco/f = 0.15 per V, Icp = 72 uA, R = 16 kohm, C1 = 36 pF, C2 = 1.5 pF.
     - Model bench rows bandwidth_low and bandwidth_high at N = 13 to 20; unit test on a second-order loop. Not built (model).
   * - DR-2
     - A ring at -90 dBc/Hz at 1 MHz integrates to over 11 ps at N = 13 at ss_hot, and the current chain's own noise was left out.
     - high
     - The whole oscillator, current chain included, must reach -95 dBc/Hz at tt and -93 dBc/Hz at ss_hot. Jitter is taken at the worst N.
     - Oscillator .noise and impulse sensitivity with DAC, V-to-I and bias; jitter integrator test. Not built (model).
   * - DR-3
     - C2 left out about 0.2 pF of the vctrl node, which costs phase margin at ss_hot.
     - medium
     - C2 is the whole vctrl node, and the drawn MIM is C2 less the measured node capacitance.
     - The pump block check measures the vctrl node by .ac with cp, winc and lf attached. Model margin at 0.65 V and 1.15 V not built.
   * - DR-4
     - A five-step search that ends at band 0 never counted band 0.
     - medium
     - After five steps, the result and its upper neighbour are counted if they were not, and the nearer is kept.
     - Logic bench cases below band 0, between bands 0 and 1, above band 31. Not built (logic).
   * - DR-5
     - A search judging at vmid refuses frequencies that the oscillator rows count as covered.
     - medium
     - An end band is accepted when its count is within 3% of the target, and the bands are placed with margin.
     - Model lock at N = 13 and 20; logic cases at 2% and 6% short. Not built (model, logic).
   * - DR-6
     - Sixteen bank units cannot cover a 12% drift in the direction that adds capacitance.
     - high
     - 48 units, mid-code 24, unit step 0.9% to 1.6%.
     - Osc bench prints the unit step at codes 0, 24 and 48 (built). Model ramps both ways not built.
   * - DR-7
     - Bands at 500 MHz to 1.3 GHz leave 2% to 3% of margin at the resistor corners.
     - medium
     - Kvco/f = 0.15 per V with overlap above 40% and bands spanning about 470 MHz to 1.5 GHz at tt.
     - Osc bench rows osc_low, osc_high and band_overlap at every corner (built).
   * - DR-8
     - A power-down that reaches refbuf stops ref_clk, so enable can never be written back.
     - high
     - refbuf is static CMOS with no bias and no power-down.
     - Unit test that refbuf has no pd port (built). Logic cases for enable and reset release not built.
   * - DR-9
     - A lost reference leaves lock asserted with the outputs 10% low.
     - medium
     - A watchdog on fb_clk raises lol and stops the pump, and the V-to-I keeps a floor current.
     - Logic case with ref_clk stopped for 1 us. Not built (logic).
   * - DR-10
     - The transistor loop could pass 30 minutes a corner.
     - medium
     - The loop starts at preset codes and vctrl, runs 2.5 us, and writes the static bank as merged instances.
     - CPU table per bench at ss_hot in the README (built).
   * - DR-11
     - The varactor step depends on the ring's swing, which falls at the lowest band.
     - high
     - Unit step of 0.9% to 1.6% in the bands for N = 13 and N = 20 at every corner, sized for the lowest band.
     - Osc bench unit steps in both bands at every corner (built). Model ramps at N = 13 and 20 not built.
   * - DR-12
     - Frequency grows as the 0.5 to 0.65 power of the tail current.
     - high
     - Offset weight and V-to-I gain set from the measured slope, ring supply node at most VDD - 0.3 V at band 31 at ss_hot.
     - Osc bench prints the slope and the ring supply at band 31 (built).
   * - DR-13
     - A plain inverter misses the lowest band's small swing at ff_cold.
     - medium
     - vcobuf has a self-biased or differential first stage.
     - Osc bench checks full-swing ck and ckd at band 0 (built).
   * - DR-14
     - A quad bench driven by vcobuf alone misses the ring's own skew.
     - medium
     - The quad bench runs ring and vcobuf into qdiv and obuf under mismatch, with the ckd tap balanced.
     - Quad bench under mismatch. Not built (schematic check of qdiv and obuf only).
   * - DR-15
     - A V-to-I pole at 37 MHz and 2 ns of loop delay eat phase margin.
     - medium
     - V-to-I pole above 70 MHz, carried in the sampled model with the loop delays.
     - Model rows with the fitted pole and delays. Not built (model).
   * - DR-16
     - One input type cannot cover vctrl from 0.45 to 1.35 V at 1.71 V.
     - medium
     - PMOS-lvt input for the vwl comparator, NMOS-lvt for vwh, and a complementary V-to-I input.
     - Pump block check of winc thresholds at ss_hot and ff_cold (built). V-to-I curve in the osc bench (built).
   * - DR-17
     - Kit cells spread the PFD reset pulse by 1.85 times.
     - low
     - Reset window 200 to 500 ps.
     - Divider and PFD block check measures the reset pulse at every corner (built).
   * - DR-18
     - An exact count match can stall lock detection.
     - medium
     - Lock needs a count within one of 32.
     - Logic case with a forced count of plus and minus one. Not built (logic).
   * - DR-19
     - A slow preset path leaves vctrl short of vmid at the first count.
     - low
     - The preset holds through reset, vmid is buffered, and the search starts after the start-up wait.
     - Pump block check measures the preset settling from 0 V (built). Model lock time not built.
   * - R2-1
     - A bias filter below 10 kHz has not settled when the band search counts, so the search picks a band far too high.
     - high
     - The filter's resistor is bypassed until the search ends, and the band current's settling is measured in a start-up run from power-down.
     - Transistor start-up run from power-down and the model's start-up. Not built.
   * - R2-2
     - Writing N during the search leaves the loop on the wrong band with no flag and no relock.
     - medium
     - The whole sequence restarts when ndiv changes or enable rises.
     - Logic cases writing N during the search and in lock. Not built (logic).
   * - R2-3
     - A relock keeps the used-up bank code, so the next heating can run out of bank.
     - medium
     - The bank returns to 24 before every search unless overridden.
     - Logic case that heats, relocks cold and heats again. Not built (logic).
   * - R2-4
     - No signal carries the PFD's phase error to the lock detector, so the lock windows are never tested on transistors.
     - medium
     - A phase-window block takes up and dn and gives the logic two flags, simulated with both error signs at every corner.
     - Phase-window block bench. Not built.
