CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -fPIC -Wall -Wextra
OUT := ../build/model

.PHONY: all clean

all: $(OUT)/libkresta.so $(OUT)/libkresta_ami.so

$(OUT)/libkresta.so: kr_backend.cpp kr_backend.h
	mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -shared -o $@ kr_backend.cpp

$(OUT)/libkresta_ami.so: kr_ami.cpp kr_ami.h kr_backend.cpp kr_backend.h
	mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -shared -o $@ kr_ami.cpp kr_backend.cpp

clean:
	rm -f $(OUT)/libkresta.so $(OUT)/libkresta_ami.so
