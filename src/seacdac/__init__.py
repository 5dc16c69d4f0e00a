"""Sizing, netlists and layout of the CDAC and comparator of a 10-bit SAR ADC on SKY130."""
