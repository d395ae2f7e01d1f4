"""suiva-sar sizing, measurement and tester code."""
