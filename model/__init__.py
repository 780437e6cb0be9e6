"""Sampled z-domain model of the Ditra loop."""
