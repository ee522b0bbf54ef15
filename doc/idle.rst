Idle current
============

In IDLE the logic holds pd high, pdr low, gate_en low and demux_rst high. The
CTLE, the LA, rx_edge, the gated ring with its replica, the sampler and the
demux are then off, and rx_bias, rx_dac and the tracking ring stay on, so
tracking goes on through the idle. The blocks that are off must draw leakage
only. The project row off_current_ua holds their summed supply current to at
most 50 µA at every corner.

The idle bench
--------------

``lumir/idle.py`` is the command bench ``idle`` in signoff/lumir.toml. It
makes two runs at each corner.

- The slice run takes rx_lane as the lane instances it, with every block on
  its own supply, the controls of IDLE, offset_fast low, the DAC at code 64
  and the CTLE at code 4. The line is silent and AC-coupled through 50 Ω a
  side. The tracking ring starts from the operating point, and each supply's
  mean current is read over three whole cycles of ``trk``, rising edge to
  rising edge. The window is the first one after 10 ns whose three periods
  agree within 1%. The run stops once a fourth cycle has been found, which
  lets the window start one cycle later.
- The ring run is needed because the drawn rx_osc is one flat cell with one
  supply pin for rx_dac, the gated ring, the replica and the tracking ring.
  It takes rx_bias, rx_dac, rx_ring and rx_replica as schematics, each on a
  supply of its own, with pd high, pdr low, gate_n held high and ``d`` held
  low through 1 kΩ (as rx_edge holds them in power-down), and reads the
  means from 5 to 10 ns.

A bench fails when ngspice fails, when a waveform file is missing or
unreadable, or when ``trk`` does not run or never settles.

.. list-table:: Figures of the idle bench
   :header-rows: 1

   * - Figure
     - Run
     - What it is
   * - ctle_off_ua, la_off_ua, edge_off_ua, smp_off_ua, dmx_off_ua
     - slice
     - mean current drawn from each block's supply
   * - ring_off_ua, replica_off_ua
     - ring
     - mean current drawn from the gated ring's and the replica's supplies
   * - off_current_ua
     - both
     - the sum of the seven figures above, each at its magnitude
   * - bias_power_uw
     - slice
     - power of the supply of rx_bias, the pads and the termination
   * - osc_power_uw
     - slice
     - power of rx_osc's supply, that is rx_dac and the tracking ring, with
       the leakage of the gated ring and the replica
   * - trk_mhz
     - slice
     - ``trk`` over the window, which shows that the tracking ring runs (the
       50 ps step ceiling left it 0.5% slow at tt, so it is no frequency
       figure)

By hand the bench runs with::

  build/venv/bin/python -m lumir.idle --corner <corner> --dir build/idle/<corner>

and under signoff with ``signoff sim signoff/lumir.toml idle --corner
<corner>``. The bench prints which view each figure comes from.

Results
-------

The figures below come from ``signoff sim signoff/lumir.toml idle`` on
6cfea50, one corner at a time. The slice run has rx_osc extracted and the
other blocks schematic, and the ring run is schematic. ss_cold and ff_cold
were not run by hand, and CI runs every corner.

.. list-table:: idle bench
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
   * - CTLE (µA)
     - 0.0005
     - 0.0067
     - 0.095
   * - LA (µA)
     - 0.0005
     - 0.0050
     - 0.094
   * - rx_edge (µA)
     - 0.0044
     - 0.030
     - 2.30
   * - Sampler (µA)
     - 0.0012
     - 0.0092
     - 0.38
   * - Demux (µA)
     - 0.0083
     - 0.063
     - 3.02
   * - Gated ring (µA)
     - 0.019
     - 0.096
     - 4.09
   * - Replica (µA)
     - 0.015
     - 0.065
     - 3.01
   * - off_current_ua (µA), at most 50
     - 0.049
     - 0.27
     - 12.98
   * - rx_bias supply (µW)
     - 377
     - 332
     - 584
   * - rx_osc supply (µW)
     - 958
     - 700
     - 1354
   * - trk (MHz)
     - 166.7
     - 134.6
     - 181.8
   * - Bench CPU time (s)
     - 24
     - 36
     - 15

Every block that is off draws less than 0.02 µA at tt, so no conducting path
is left in any of them, and the currents at ff_hot grow as leakage does. The
CPU time is the bench's own count, ngspice included. The whole ``signoff
sim`` took 41, 54 and 30 CPU seconds.

The row fails with the rx_edge of 5c8129f, from before the power-down repair
(doc/la_edge.rst). In a scratch clone with that cell put back, ``signoff sim
signoff/lumir.toml idle --corner tt`` gave off_current_ua = 356.95 µA, of
which rx_edge drew 356.91 µA, and reported the row missed.
