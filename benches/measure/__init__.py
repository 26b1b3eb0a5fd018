"""Measurement scripts for Pudgem's benches: each reads what an ngspice deck wrote and prints figures."""
