#!/bin/sh
echo "Circuit: * deck"
kill -SEGV $$
