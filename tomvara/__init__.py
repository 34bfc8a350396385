"""Tomvara 4 GHz PLL: bench helpers, measurements and the phase-domain model."""
