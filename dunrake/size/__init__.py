"""Sizing of the blocks: a Design (devices and sizes) and its Prediction."""
