"""lodge-sampler: graded lab set on sampling switches in SKY130."""
