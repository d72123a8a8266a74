"""lockstrap's model: the weight table (weights.py) and what is derived from it."""
