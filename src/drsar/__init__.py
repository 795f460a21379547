"""drsar: a 12-bit redundant SAR ADC with digital calibration for SKY130 1.8 V, generated from Python."""
__version__ = "0.1.0"
