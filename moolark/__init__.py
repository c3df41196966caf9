"""Measurements on Moolark bench output."""
