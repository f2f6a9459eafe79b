# ------------------------------------------------------------------------------
# __init__.py: blucaldac Python package
# ------------------------------------------------------------------------------
"""blucaldac: static linearity, spectrum and strict result files for the
blucaldac 10-bit current-steering DAC (benches, model and datasheet)."""

NBITS = 10
NCODES = 1 << NBITS          # codes 0..1023
FULL_SCALE_CODE = NCODES - 1
