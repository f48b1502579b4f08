"""SPICE writers and runners"""
