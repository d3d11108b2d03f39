"""Mysdra error and noise model

parameters  the block parameters of one corner, read from and written to JSON
envelope    the amplitude and quadrature loops on the envelope, alone and coupled
ripple      the 2f ripple of both loops and how it moves the fundamental
delay       each phase-delay term at a carrier frequency, closed loop and test mode
flatness    the load-current amplitude against frequency and load
servo       the DC servo's RC ladder, integrator and loop, its legs and its shunt
impedance   the differential output impedance and the loading of the output
noise       the output current noise, the carrier path's and both envelope loops'
"""
