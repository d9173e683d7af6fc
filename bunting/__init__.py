"""bunting-biquad measurement and bench code."""
