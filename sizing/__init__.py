"""Device sizing from the swept tables."""
