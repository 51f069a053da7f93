# Test datasheet

Text without the marker line: <!-- electrical characteristics --> stands inside a sentence.
