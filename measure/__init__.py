"""Measurements for benpnp benches: waveform reading, DFT, SNDR and ring fits."""
