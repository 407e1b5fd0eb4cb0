"""The converter's own algorithm, with the schedule, thresholds, correction table, behavioural
loop, metrics and tolerance study of the 2.5-bit/cycle SAR core."""
