"""Noise characterisation of the CICLA oscillators"""
