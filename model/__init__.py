"""pec-im2-mixer: the Volterra and noise model (python3 -m model)."""
