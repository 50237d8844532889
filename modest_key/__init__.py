"""modest-key: start-up model, mask scoring and sizing tables."""
