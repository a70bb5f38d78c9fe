"""bobsled-lane: bit-by-bit model of the 2 Gb/s SST transmitter slice, its channel and its calibration."""
