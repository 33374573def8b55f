"""Loiva measurement code"""
