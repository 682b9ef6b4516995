"""Igmara's peak-distortion model of the read lane (params, pd_model, budget, fit, stage)."""
