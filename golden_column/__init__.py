"""Measurements that golden-column's benches compute after ngspice."""
