"""Model of the mixer's gain, compression, intercept and noise figure from block simulations."""
