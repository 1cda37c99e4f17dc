"""HAMSUB error and noise model"""
