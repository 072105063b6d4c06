"""Gibrot phase shifter: calibration, measurements and simulator session."""
