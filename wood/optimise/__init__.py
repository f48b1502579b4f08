"""Corner-aware sizing optimiser"""
