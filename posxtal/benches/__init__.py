"""Command benches, each run by signoff once for every corner and sample."""
