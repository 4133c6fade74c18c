"""Voltage-to-time converter cells"""
