"""Calibration logic bench"""
