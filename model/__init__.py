"""Behavioural model of the DAC, its measurements and its trim."""
