whole chain from all nodes at 0 V through a 1 ms supply ramp to WUP after a burst 6 dB above threshold, 2 ms after the ramp

.param ramp_time = 1m

.include benches/powerup.inc
