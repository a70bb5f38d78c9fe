"""bobsled-lane: benches, measurements and model of the 2 Gb/s SST transmitter slice."""
