"""Mysdra measurement and model code."""
