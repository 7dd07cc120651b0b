"""Tias loop model: sampled plant, linear loop, characterisation, agreement (model); noise (model.noise)."""
