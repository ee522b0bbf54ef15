Idle current
============

In IDLE the logic holds pd high, pdr low, gate_en low and demux_rst high. The
CTLE, the LA, rx_edge, the gated ring with its replica, the sampler and the
demux are then off, and rx_bias, rx_dac and the tracking ring stay on, so
tracking goes on through the idle. rx_dac's ``nstv`` output serves only the
gated ring and its replica, and ``pd`` cuts it (doc/osc.rst, Outputs in
IDLE). The blocks that are off and that output must draw leakage only. The
project row off_current_ua holds their summed current to at most 50 µA at
every corner.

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
  means from 5 to 10 ns. rx_dac's ``pdt`` is tied to ``pdr``, which the
  tracking ring buffers into it. The run also reads the current that rx_dac
  delivers into ``nstv``, as the mean drain current of the output's cascodes
  (``xcoc``, the twenty always-on units, and ``xcxc``, the nineteen code6
  units). ngspice gives a pfet's drain current positive out of the drain.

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
   * - nstv_off_ua
     - ring
     - mean current that rx_dac delivers into ``nstv``
   * - off_current_ua
     - both
     - the sum of the eight figures above, each at its magnitude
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

The figures below come from ``signoff sim signoff/lumir.toml idle --corner
CORNER`` on b33b122, one corner at a time. The slice run has rx_osc extracted
and the other blocks schematic, and the ring run is schematic. The first
column of each corner is 3745d3c, before ``nstv`` was cut and before the
bench read it, so its off_current_ua leaves ``nstv`` out.

.. list-table:: idle bench
   :header-rows: 1

   * - Figure
     - tt, 3745d3c
     - tt
     - ss_cold, 3745d3c
     - ss_cold
     - ff_hot, 3745d3c
     - ff_hot
   * - CTLE (µA)
     - 0.00048
     - 0.00048
     - 0.00011
     - 0.00011
     - 0.095
     - 0.095
   * - LA (µA)
     - 0.00048
     - 0.00048
     - 0.00012
     - 0.00012
     - 0.094
     - 0.094
   * - rx_edge (µA)
     - 0.0044
     - 0.0044
     - 0.000042
     - 0.000042
     - 2.30
     - 2.30
   * - Sampler (µA)
     - 0.00088
     - 0.00088
     - 0.000030
     - 0.000030
     - 0.32
     - 0.32
   * - Demux (µA)
     - 0.0086
     - 0.0086
     - 0.00037
     - 0.00037
     - 3.02
     - 3.02
   * - Gated ring (µA)
     - 0.019
     - 0.019
     - 0.000093
     - 0.000093
     - 4.09
     - 4.09
   * - Replica (µA)
     - 0.015
     - 0.015
     - 0.000036
     - 0.000036
     - 3.01
     - 3.01
   * - Into nstv (µA)
     - not read
     - 0.000018
     - not read
     - 0.000015
     - not read
     - 0.00088
   * - off_current_ua (µA), at most 50
     - 0.049
     - 0.049
     - 0.00081
     - 0.00082
     - 12.93
     - 12.93
   * - rx_bias supply (µW)
     - 377
     - 377
     - 246
     - 246
     - 584
     - 584
   * - rx_osc supply (µW)
     - 958
     - 900
     - 675
     - 629
     - 1354
     - 1278
   * - trk (MHz)
     - 166.7
     - 166.7
     - 135.9
     - 135.9
     - 181.8
     - 181.4
   * - signoff sim CPU time (s)
     - 24.6
     - 15.4
     - 26.2
     - 16.3
     - 22.7
     - 14.9

Every block that is off draws less than 0.02 µA at tt, so no conducting path
is left in any of them, and the currents at ff_hot grow as leakage does.
The cut took 57.8, 46.6 and 75.9 µW off the rx_osc supply at tt, ss_cold and
ff_hot, and ``nstv`` now takes 15 to 880 pA. The CPU time is that of the
whole ``signoff sim``. It depends on the load of the machine, and the runs of
b33b122 met a lighter one (the same bench on an earlier commit of the cut
took 27.1, 28.8 and 22.6 s).

The row fails on a copy of the tree under build/ whose ``nstv`` diode switch
is tied on (its gate at vdd and its hold at vss), which is the output before
the cut. ``signoff sim signoff/lumir.toml idle --corner ss_cold`` in that
copy gave nstv_off_ua = 30.42 µA and off_current_ua = 30.42 µA, met but
plainly no leakage, and at ff_hot 40.72 µA into ``nstv`` and off_current_ua =
53.65 µA, which reported the row missed.

The row also failed with the rx_edge of 5c8129f, from before the power-down
repair (doc/la_edge.rst). In a scratch clone with that cell put back, ``signoff
sim signoff/lumir.toml idle --corner tt`` gave off_current_ua = 356.95 µA, of
which rx_edge drew 356.91 µA, and reported the row missed.
