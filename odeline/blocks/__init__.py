"""Blocks built of the library's cells"""
