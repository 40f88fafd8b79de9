"""Receiver logic: RTL, testbenches and training on the link model"""
