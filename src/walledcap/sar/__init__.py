"""The converter's own algorithm: schedule, thresholds, correction table, behavioural loop,
metrics and the tolerance study of the 2.5-bit/cycle SAR core."""
