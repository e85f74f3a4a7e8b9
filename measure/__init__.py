"""Measurements and simulation helpers shared by the altinject benches."""
