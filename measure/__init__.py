"""Measurements that turn kernbalance bench waveforms into figures."""
