Tone fit error from resampling
==============================

The first tone fit interpolated the transient linearly onto a uniform
2.5 ps grid before the least-squares solve. On a test signal with a known
modulation depth of -80 dBc and uneven time points of up to 10 ps, the
recovered sidebands read -79.89 dBc, because the interpolation error of the
2.441 GHz carrier spreads into the neighbouring tones. The fit now solves on
the simulator's own time points and only checks that no gap exceeds
0.4 periods of the highest tone. The case that showed it is
``test_sideband_of_known_modulation_depth`` in the pytest suite
(``.venv/bin/python -m pytest -q tests``).
