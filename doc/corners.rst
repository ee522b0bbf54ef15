Crossed corners
===============

The five signoff corners pair slow transistors with 1.71 V and high R and C,
and fast transistors with 1.89 V and low R and C. Those pairings are the
usual worst cases for speed, but a block can also fail where the transistors
and the supply, or the transistors and the resistors, pull the other way. We
therefore run each block's shortest bench once at six crossed corners within
the specification's ranges. They stay outside signoff and CI.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD (V)
     - Temperature (°C)
     - R and C
   * - ff_lowv_hot
     - ff
     - 1.71
     - 105
     - typical
   * - ss_highv_cold
     - ss
     - 1.89
     - -40
     - typical
   * - ss_lowrc_cold
     - ss
     - 1.71
     - -40
     - low
   * - ss_lowrc_hot
     - ss
     - 1.71
     - 105
     - low
   * - ff_highrc_cold
     - ff
     - 1.89
     - -40
     - high
   * - ff_highrc_hot
     - ff
     - 1.89
     - 105
     - high

``lumir.spice`` knows these corners by name, so any design deck runs at one
of them with ``python -m lumir.spice DECK --corner ff_lowv_hot``.

Benches and limits
------------------

``make crossed`` runs ``benches/crossed.py``, which starts two ngspice runs
at a time, each in its own folder under ``build/crossed/BLOCK/CORNER``, and
prints every figure against its limit. The specification's limits are held
at every crossed corner, the CTLE peaking included, although the
specification sets the peaking at the slow corners only. The other limits
are the block budgets in doc/architecture.rst, or the block simply
working.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures and limits
   * - rx_term and rx_pad
     - ``benches/rl.sp``
     - return loss to 469 MHz at least 10 dB
   * - rx_ctle
     - ``benches/ctle.sp``
     - peaking at 312.5 MHz at least 12 dB at the top code and at most 2 dB
       at the lowest
   * - rx_bias
     - ``benches/design/bias_startup.sp``
     - unit tail current at least 20 µA after the supply ramp and after a
       power-down, iref at least 5 µA (a bias that has not started gives
       none)
   * - rx_la
     - ``benches/design/la_ac.sp``
     - gain at least 24 dB, bandwidth at least 600 MHz
   * - rx_edge
     - ``benches/design/edge_tran.sp``
     - 63 or 64 edges of ``d`` and as many gate pulses for the 63 data edges
       of the PRBS7 pattern, at 100 and 300 mVppd
   * - rx_osc
     - ``lumir/osc.py`` through ``benches/osc_sweep.py``
     - f(0) at most 625 MHz and f(127) at least 625 MHz, the code nearest
       625 MHz between 16 and 119, and every step within 8 codes of it below
       0.9%
   * - rx_sampler
     - ``benches/design/sampler_decide.sp``
     - no wrong decision at ±10 mV or ±200 mV, ``q`` held in power-down
   * - rx_demux
     - ``benches/design/demux_words.sp``
     - no wrong word bit, clk4 state or clk10 state

Results
-------

Every figure below is a schematic simulation of the present circuits on the
kit's models. The table was made by ``make crossed``, that is
``build/venv/bin/python benches/crossed.py``, split over three calls with
``--blocks``, ``--corners`` and ``--workers 1`` so that no more than two
ngspice runs went at once.

.. list-table:: Crossed corners, schematic (``make crossed``)
   :header-rows: 1

   * - Block
     - Figure
     - Limit
     - ff_lowv_hot
     - ss_highv_cold
     - ss_lowrc_cold
     - ss_lowrc_hot
     - ff_highrc_cold
     - ff_highrc_hot
   * - rx_term
     - ``return_loss_db``
     - ≥ 10 (specification)
     - 31.6
     - 32.17
     - 20.9
     - 23.7
     - 24.95
     - 21.74
   * - rx_ctle
     - ``peaking_top_db``
     - ≥ 12 (specification)
     - 15.36
     - 16.74
     - 14.06
     - 13.57
     - 17.4
     - 17.07
   * - rx_ctle
     - ``peaking_low_db``
     - ≤ 2 (specification)
     - -0.2583
     - -0.2257
     - -0.1685
     - -0.1921
     - -0.2938
     - -0.3291
   * - rx_bias
     - ``unit_ctle_ua``
     - ≥ 20 (started)
     - 55.19
     - 40.47
     - 48.53
     - 73.21
     - 33.12
     - 47.75
   * - rx_bias
     - ``restart_unit_ua``
     - ≥ 20 (restarted)
     - 55.19
     - 40.47
     - 48.53
     - 73.21
     - 33.12
     - 47.75
   * - rx_bias
     - ``iref_ua``
     - ≥ 5 (started)
     - 9.009
     - 11.16
     - 11.69
     - 10.92
     - 9.459
     - 8.817
   * - rx_la
     - ``gain_db``
     - ≥ 24 (block budget)
     - 32.12
     - 31.59
     - 29.99
     - 30.05
     - 33.35
     - 33.68
   * - rx_la
     - ``bw_mhz``
     - ≥ 600 (block budget)
     - 687.6
     - 743.8
     - 871.6
     - 831.6
     - 638.9
     - 599 (miss)
   * - rx_edge
     - ``d_edges_100``
     - 63 to 64 (every data edge)
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
   * - rx_edge
     - ``gate_falls_100``
     - 63 to 64 (every data edge)
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
   * - rx_edge
     - ``d_edges_300``
     - 63 to 64 (every data edge)
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
   * - rx_edge
     - ``gate_falls_300``
     - 63 to 64 (every data edge)
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
   * - rx_osc
     - ``f0_mhz``
     - ≤ 625 (range)
     - 349.5
     - 398.3
     - 416.1
     - 402
     - 343.6
     - 317
   * - rx_osc
     - ``f127_mhz``
     - ≥ 625 (range)
     - 844.8
     - 867.3
     - 810.9
     - 780.2
     - 892.6
     - 824.1
   * - rx_osc
     - ``code``
     - 16 to 119 (architecture)
     - 78
     - 66
     - 68
     - 74
     - 74
     - 85
   * - rx_osc
     - ``max_step_pct``
     - ≤ 0.9 (architecture)
     - 0.7239
     - 0.6609
     - 0.5655
     - 0.549
     - 0.7989
     - 0.7924
   * - rx_sampler
     - ``decision_errors_10mv``
     - ≤ 0 (every decision)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rx_sampler
     - ``decision_errors_200mv``
     - ≤ 0 (every decision)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rx_sampler
     - ``pd_hold_errors``
     - ≤ 0 (q held)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rx_demux
     - ``word_bit_errors``
     - ≤ 0 (every word bit)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rx_demux
     - ``clk4_state_errors``
     - ≤ 0 (every clk4 state)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rx_demux
     - ``clk10_state_errors``
     - ≤ 0 (every clk10 state)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossed corner, and one figure misses its limit:

- The bandwidth of rx_la is 599 MHz at ff_highrc_hot against the budget of
  600 MHz. High R and C slow the load poles there by more than the fast
  transistors speed them. The locked corners give 618 to 856 MHz. The miss
  belongs to the amplifier and is kept here as a listed row.

Some figures pass with less margin than at the locked corners:

- The CTLE top code gives 13.6 dB at ss_lowrc_hot and 14.1 dB at
  ss_lowrc_cold, because low R and C shorten the degeneration's time
  constant, which the slow corners otherwise lengthen.
- rx_bias gives a unit tail current of 33.1 µA at ff_highrc_cold and
  73.2 µA at ss_lowrc_hot, outside the 40 to 65 µA design range of the
  CTLE. A run of ``benches/design/frontend_ctle_codes.sp`` at ss_lowrc_hot
  (``python -m lumir.spice ... --corner ss_lowrc_hot --cells
  rx_ctle,rx_la,rx_bias``) leaves the stage 1 tail 0.071 V above Vdsat,
  which is the margin that was judged too thin at ss_hot with a 65 µA
  bench current (doc/failures.rst). The same run at ff_highrc_cold gives
  0.45 V and an output 0.26 V below VDD.
- The largest DAC step near the 625 MHz code is 0.80% at ff_highrc_cold
  and 0.79% at ff_highrc_hot, against 0.9%. The codes lie between 66 and
  85.
