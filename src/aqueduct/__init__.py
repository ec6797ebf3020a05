"""Sizing, drawing and mismatch analysis of a SKY130 bias tree."""
