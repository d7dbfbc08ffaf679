"""Simulation models the kit does not ship"""
