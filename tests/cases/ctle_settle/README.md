The files in this folder are synthetic waveforms and a case list written by generate.py beside them (python3 tests/cases/ctle_settle/generate.py).
