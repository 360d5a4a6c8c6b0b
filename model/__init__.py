"""Behavioural model of the golden-column pixel and column readout."""
