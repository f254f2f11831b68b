"""D-band amplifier measurements from what the ngspice benches write."""
