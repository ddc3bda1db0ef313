# output stack layout: RCASCODE plate beside a diode collector

## What failed

DRC reported one M2.b error (metal2 space under 0.21 um) at (-35.0, 22.3), on the upper VCC rail.

## Cause

RCASCODE's VCC pad reaches the rail through a metal2 plate as wide as the resistor, 1.86 um. It was
centred at x = -36.0, and the diode collector stub at x = -34.65 comes up to the same rail on metal2,
so the two stood 0.12 um apart.

## Fix

RCASCODE sits at x = -37.8, between the collector stubs at -40.95 and -34.65.
