"""Tester procedures for padtrim."""
