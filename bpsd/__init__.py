#------------------------------------------------------------------------------
# __init__.py  Measurement package of the bandpass modulator
#------------------------------------------------------------------------------

FS_CLOCK_HZ = 10e6
F_CENTER_HZ = FS_CLOCK_HZ / 4
BAND_HZ = 30e3
FULL_SCALE_A = 50e-6
