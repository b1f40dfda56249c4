"""Measurement and simulation support for the centerstrobe benches and model"""
