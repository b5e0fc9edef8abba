"""Measurements of the padtrim benches, run as signoff post scripts."""
