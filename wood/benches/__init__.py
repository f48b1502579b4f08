"""Command benches and post scripts for signoff"""
