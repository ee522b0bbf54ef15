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

Every figure below comes from ``benches/crossed.py`` (the script behind
``make crossed``) on 3765cdb, the circuits of the power-down repair of
rx_edge, the offset_fast switch of rx_la and the faster output of
rx_sampler. rx_osc is its extracted layout, in the rx_osc rows and inside
the rx_edge deck, and every other block is a schematic simulation on the
kit's models. The rows were run with::

  build/venv/bin/python benches/crossed.py --blocks rx_osc --workers 2
  build/venv/bin/python benches/crossed.py --blocks rx_term,rx_ctle,rx_bias,rx_la,rx_demux,rx_edge --workers 2
  build/venv/bin/python benches/crossed.py --blocks rx_sampler --workers 1

each with its own ``--dir``. The rx_osc rows were run before the sampler's
output changed, which leaves the ring's load as it was, because the
tracking ring copies only the sampler's clocked devices. They took 29, 86
and 17 CPU minutes. The rx_edge deck runs the ring and the replica at
code 73 at every crossed corner, which was tt's 625 MHz code on the
schematic ring and is code 50 on the extracted one.

.. list-table:: Crossed corners (``make crossed``)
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
     - 16.75
     - 14.07
     - 13.58
     - 17.41
     - 17.08
   * - rx_ctle
     - ``peaking_low_db``
     - ≤ 2 (specification)
     - -0.2522
     - -0.2211
     - -0.1653
     - -0.1885
     - -0.2865
     - -0.3209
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
     - 31.07
     - 31.13
     - 31.97
     - 31.37
     - 30.94
     - 31.04
   * - rx_la
     - ``bw_mhz``
     - ≥ 600 (block budget)
     - 504.9 (miss)
     - 526.2 (miss)
     - 507.4 (miss)
     - 488.3 (miss)
     - 520.6 (miss)
     - 488.7 (miss)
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
     - 401.5
     - 456.8
     - 464.8
     - 452.2
     - 399.4
     - 364.6
   * - rx_osc
     - ``f127_mhz``
     - ≥ 625 (range)
     - 833.9
     - 795.2
     - 685.4
     - 673.1
     - 940.4
     - 866.4
   * - rx_osc
     - ``code``
     - 16 to 119 (architecture)
     - 58
     - 48
     - 84
     - 88
     - 52
     - 65
   * - rx_osc
     - ``max_step_pct``
     - ≤ 0.9 (architecture)
     - 0.6851
     - 0.4926
     - 0.2732
     - 0.2623
     - 0.9021 (miss)
     - 0.7761
   * - rx_sampler
     - ``decision_errors_10mv``
     - mv            0  ≤ 0 (every decision)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rx_sampler
     - ``decision_errors_200mv``
     - 0mv           0  ≤ 0 (every decision)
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
     - _state_errors              0  ≤ 0 (every clk10 state)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossed corner. Two figures miss their limits:

- The bandwidth of rx_la is 488 to 526 MHz against the budget of 600 MHz,
  and 438 to 614 MHz at the locked corners (la_ac, doc/la_edge.rst), both
  with the offset_fast switch. The delay stage between stages 1 and 2 makes its delay with the pole at its
  output, so the bandwidth fell with the t_data that the sampling phase
  needs. Before the stage was added the crossed corners gave 599 to
  872 MHz, with the only miss at ff_highrc_hot. The miss is kept as a
  listed row, because a wider amplifier would shorten t_data and move φ
  (doc/failures.rst).
- The largest step of the extracted ring within 8 codes of 625 MHz is
  0.902% at ff_highrc_cold (code 52), against the 0.9% of the
  architecture. On the schematic ring before the layout it was 0.77% there
  at code 77. The locked corners keep their steps below 0.9% (osc bench and
  ``dac_mismatch``), and the step sets only how closely the acquisition can
  land on 625 MHz, which the frequency rows hold at the locked corners.

The rx_edge deck now closes the gate through rx_osc, and every data edge
gives one edge of ``d`` and one gate pulse at both levels. The rx_edge rows
were run again after the replica's stage 2 was trimmed to 1.75 timing units
(``benches/crossed.py --blocks rx_edge --workers 2 --dir
build/crossed_trim``), and every row still passes. With the ring and the
replica at code 73 the gate pulse is then 0.409 to 0.475 UI at every crossed
corner and at both levels, against 0.39 to 0.47 UI before the trim.

At 100 mVppd the falling edge of ``d`` comes 46 to 79 ps after the rising one
at five crossed corners (236 against 163 ps from the mid tap at ff_lowv_hot),
and within 7 ps of it at ss_highv_cold. These figures come from the runs
before the trim (``edge_tran.log`` in each run folder of
build/crossed_recheck).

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
  0.45 V and an output 0.26 V below VDD. That run was made before the
  redesign, whose changes lie behind stage 1 of rx_la.
- The largest DAC step near the 625 MHz code is 0.78% at ff_highrc_hot,
  against 0.9%, and the extracted ring trains at codes 48 to 88. Its
  f(127) is 673 MHz at ss_lowrc_hot and 685 MHz at ss_lowrc_cold, 8 and 10%
  above 625 MHz.
