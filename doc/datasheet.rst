DASL datasheet
==============

DASL is a dual-band low-noise amplifier for the receive path of an
automotive FMCW radar on IHP SG13G2. It amplifies 24.00 to 24.25 GHz from
``rfin24`` or 77 to 81 GHz from ``rfin77`` into one 50 ohm mixer port, and
``band_sel`` chooses the band. It runs from 1.35 to 1.65 V over -40 to
125 C and needs 10 uA of bias current at ``ibias``. Nothing is trimmed.

Every figure on this page comes from the schematic (leaf cells netlisted
from xschem, estimated wire capacitance, lumped coils of Q 15), run by
``signoff run signoff/dasl.toml`` at the four corners below. No layout has
been drawn yet, so no figure is from an extracted layout, and the model is
not built yet, so none is from the model.

How it works
------------

Each band has its own cascode input stage: an npn13G2 input device with
inductive emitter degeneration and a gate coil that match the port to
50 ohm, under a cascode of twice its units whose base sits at vcc. Both
cascodes drive one load node. The load is a fourth-order ladder (L2 from the
load node to a middle node, L1 from there to vcc, C2 on the load node and
C1 on the middle node), whose impedance peaks at 24.1 and 79.5 GHz. Its
values come from ``tools/load_design.py``, which places the two poles with
the measured capacitance and loss of the devices on the load node and sizes
two rppd shunts so that the band edges fall by at most 1.5 dB when all
capacitance moves by 10 percent.

A band is selected by bias alone. ``band_decode`` turns ``band_sel`` and
``pd`` into enables for two ``bias_switch`` cells. The active one mirrors
about 1 mA from the PTAT cell into its path's two reference units, whose
base voltage feeds the input base through 5 kohm. The idle one turns its
mirror off at the gate and holds the idle input base at ground through an
nmos. The idle cascode's middle node keeps a 0.5 uA sink from ``ibias``, so
that the idle input device never sees the full supply.

The output buffer is a cascoded common-emitter stage of five units, biased
from the PTAT cell through two reference units, with a 30 ohm collector
resistor in series with a 450 pH peaking coil and a 200 pH series coil into
a 1 pF DC block. Its input takes the load node through 600 fF. The cascode
keeps the buffer's Miller capacitance off the shared load, and its middle
node has its own keep-alive sink, so that neither buffer device sees the
full supply in power-down.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Description
   * - rfin24
     - 24 GHz input, 50 ohm, AC coupled
   * - rfin77
     - 77 to 81 GHz input, 50 ohm, AC coupled
   * - rfout
     - output into the mixer input (50 ohm with 10 fF), AC coupled
   * - vcc, gnd
     - 1.35 to 1.65 V supply, and ground
   * - ibias
     - 10 uA into the pin whenever vcc is present
   * - band_sel
     - 0 selects 24 GHz, 1 selects 77 to 81 GHz (CMOS levels of vcc)
   * - pd
     - 1 powers down every branch except the keep-alive sinks

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vcc
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - typical
     - 1.5 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.35 V
     - -40 C
     - worst case
   * - ss_hot
     - slow
     - 1.35 V
     - 125 C
     - worst case
   * - ff_hot
     - fast
     - 1.65 V
     - 125 C
     - best case

Results
-------

RESULTS_TABLE

Plots
-----

.. figure:: img/gain.png

   S21 of both modes from 1 to 110 GHz at the four corners (schematic,
   sp24 and sp77 benches of the run above). The horizontal lines are the
   12 dB and 8 dB limits.

.. figure:: img/noise.png

   Noise figure over both bands at the four corners (schematic, noise24
   and noise77 benches). The horizontal lines are the 4.5 dB stretch goal
   and the 7 dB limit.

.. figure:: img/load.png

   Impedance of the shared load from ``tools/load_design.py`` with all
   capacitance at 0.9, 1.0 and 1.1 times nominal, with the parasitic of the
   load node that was probed on the schematic.
