.. ----------------------------------------------------------------------------
.. failures.rst    design failures met on the way, cause and fix
.. ----------------------------------------------------------------------------

Design failures
===============

Each entry gives what failed, its cause and the fix now in the design. The
runs named are schematic simulations at the corner given.

1 Front end and bias
--------------------

Series pseudo-resistor
   Two hv PMOS devices in series (gate to the shared node) conducted only
   0.5 to 1.5 pA at 0.3 V at fast_hot and about 10 fA at tt, because the
   model has no parasitic bipolar. A node pushed far from its level would
   not recover. Fixed with an anti-parallel pair of diode-connected devices,
   which conducts exponentially in both directions.

Short anti-parallel pair
   With l = 20 um the pair gave only 0.36 TOhm at zero bias at fast_hot. The
   drain-to-well junction adds about 0.17 pS whatever the length, so the
   resistance grows more slowly than L. Fixed with l = 60 um (0.98 TOhm).

Follower noise
   Plain six-unit current sources under a 20 um by 1 um follower gave
   17.4 uVrms at the gates at tt, mostly flicker of both devices. Fixed with
   a 48 um by 2 um follower and current sources three units long and
   eighteen wide (9.4 uVrms).

Follower DC window
   A 60 um wide follower put its output at 544 mV at fast_hot, below the
   550 mV that stage 1 allows for. Fixed by narrowing it to 48 um.

Floating node in a stand-in
   A top level with a capacitor-only node failed its operating point, which
   ngspice turned silently into a transient one, leaving the gates at 103 mV.
   The real top level drives every node, and the follower bench prints the
   gate DC level so that such a fall-back shows.

Start-up figure too small to read
   With only two unit loads on the bias lines the reference settled in
   0.08 us at fast_hot, which signoff refused as a figure that seems to lack
   its unit. The startup bench now carries the chip's gate load on vbp and
   vbn (150 PMOS and 50 NMOS units), which is also the real load.
