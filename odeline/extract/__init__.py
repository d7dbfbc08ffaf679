"""Extraction from drawn layouts"""
