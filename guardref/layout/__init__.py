"""Layout flows (Magic, netgen, KLayout) of the guardref blocks."""
