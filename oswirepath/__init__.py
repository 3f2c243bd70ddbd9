"""Characterisation and path correlation for ASAP7 cells under raised wire resistance."""
