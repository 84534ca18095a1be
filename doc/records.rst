.. ---------------------------------------------------------------------------
.. records.rst  results of the longer make targets
.. ---------------------------------------------------------------------------

==========================
logfoldsar run records
==========================

Runs that CI does not make are recorded here with the command that made
them. Every figure is from a schematic simulation.

1. Sampler (``make sampler``)
=============================

The sampler bench drives one S-group input switch and its bootstrap. Ron is
taken across inputs of 0 to 0.9 V, and HD3 from a full-scale 12.4 MHz sine
tracked through the 50 Ohm bench source into the bootstrapped switches and
the 1.1 pF array, with the top plates at VTOP. The record is exactly three
periods of 1024 points, analysed by ``measure/spectrum.py`` with a
rectangular window. The budget is HD3 below -65 dBc and a spread of
Ron x C under 29 ps. The table gives the run of ``make sampler`` on the
design as committed with this record, with the schematic CDAC array.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron min (Ohm)
     - Ron max (Ohm)
     - Ron x C spread (ps)
     - Boost short of VDD (%)
     - HD3 (dBc)
   * - ss_cold
     - 54.1
     - 61.2
     - 3.45
     - 5.0
     - -83.9
   * - ss_hot
     - 60.2
     - 68.5
     - 4.03
     - 5.0
     - -81.7
   * - tt
     - 43.4
     - 48.5
     - 2.49
     - 5.4
     - -88.1
   * - ff_hot
     - 40.3
     - 47.6
     - 3.58
     - 5.9
     - -87.8

All four corners meet the budget.
