"""Semlina's production trim procedure and measurement code (numpy only).

raw      ngspice raw files, binary and ascii; own errors for missing and damaged files
measure  gain, -3 dB point, harmonics from a whole-period record, integrated noise,
         flicker share, and the sanity check that refuses a sign-swapped or far-off filter
trim     the 5-bit binary search for -3.01 dB at 1 MHz, with DR-7's neighbour compare
corners  worst of corners, order-free
ngspice  one batch run of a deck in a run folder, with its errors caught
bench    what the command benches (benches/cutoff.py, hd3.py, noise.py) share
"""
